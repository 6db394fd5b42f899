proc fail {message} {
  puts "Error: $message"
  exit 1
}

# INPUT FILES
foreach name {STACKLEAK_LIBERTY STACKLEAK_VERILOG STACKLEAK_STATES} {
  if {![info exists ::env($name)]} {
    fail "$name does not name a file"
  }
  if {![file readable $::env($name)]} {
    fail "$::env($name) ($name) cannot be read"
  }
}
set library_file $::env(STACKLEAK_LIBERTY)
set verilog_file $::env(STACKLEAK_VERILOG)
set states_file $::env(STACKLEAK_STATES)

# OpenSTA prints a warning and carries on (set_case_analysis on a port it cannot find sets nothing),
# so the report output of every command is captured and any warning or error ends the run.
proc quietly {where script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} result]
  set said [sta::redirect_string_end]
  if {$failed} {
    fail "$where: [string trim "$said $result"]"
  }
  if {[regexp -nocase -line {^\s*\[?(warning|error).*$} $said complaint]} {
    fail "$where: [string trim $complaint]"
  }
  set ::said $said
  return $result
}

quietly "read_liberty $library_file" {read_liberty $library_file}

# STATE LIST
# One line per state: cell, wrapper module, label, then the input pins in label order.
set stream [open $states_file r]
set lines [split [read $stream] "\n"]
close $stream

set played 0
set current ""
set linked {}
set number 0
foreach line $lines {
  incr number
  if {[string trim $line] eq ""} {
    continue
  }
  if {[catch {lassign $line cell module label} message] || [llength $line] < 4} {
    fail "$states_file line $number: cannot read state line '$line'"
  }
  set pins [lrange $line 3 end]
  set where "$cell state $label"
  if {[string length $label] != [llength $pins] || ![regexp {^[01]+$} $label]} {
    fail "$where: label is not one bit for each of the inputs $pins ($states_file line $number)"
  }

  # LINK
  if {$cell ne $current} {
    if {[lsearch -exact $linked $cell] >= 0} {
      fail "$cell: its states are not together in $states_file (line $number)"
    }
    if {[quietly $cell {get_lib_cells -quiet */$cell}] eq ""} {
      fail "$cell: not in $library_file"
    }
    quietly "$cell: read_verilog $verilog_file" {read_verilog $verilog_file}
    quietly "$cell: link_design $module" {link_design $module}
    set instance [quietly $cell {get_cells -quiet u0}]
    if {$instance eq ""} {
      fail "$cell: wrapper $module has no instance u0"
    }
    set reference [get_property $instance ref_name]
    if {$reference ne $cell} {
      fail "$cell: instance u0 of wrapper $module is a $reference"
    }

    # Every input of the library cell must be driven by a case, or its when conditions would be
    # weighted by OpenSTA's default signal probability.
    set library_inputs {}
    foreach pin [get_pins u0/*] {
      if {[get_property $pin direction] eq "input"} {
        lappend library_inputs [get_property $pin lib_pin_name]
      }
    }
    if {[lsort $library_inputs] ne [lsort $pins]} {
      fail "$cell: library inputs [lsort $library_inputs] differ from the listed inputs [lsort $pins]"
    }
    set current $cell
    lappend linked $cell
  }

  # PLAY ONE STATE
  # report_power keeps its last figure after unset_case_analysis until a case is set again, so
  # every input is set before each state is read.
  foreach pin $pins bit [split $label ""] {
    quietly "$where: set_case_analysis $bit $pin" {set_case_analysis $bit [get_ports $pin]}
  }
  quietly "$where: report_power" {report_power -instances [get_cells u0] -digits 6}
  set rows [regexp -all -inline -line {^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+u0\s*$} $said]
  if {[llength $rows] != 2} {
    fail "$where: report_power gives [expr {[llength $rows] / 2}] rows for u0: [string trim $said]"
  }
  puts "STATE $cell $label [lindex $rows 1]"
  foreach pin $pins {
    quietly "$where: unset_case_analysis $pin" {unset_case_analysis [get_ports $pin]}
  }
  incr played
}

puts "PLAYED $played"
exit 0
