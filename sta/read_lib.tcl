if {![info exists ::env(STACKLEAK_LIBERTY)]} {
  puts "Error: STACKLEAK_LIBERTY does not name a library"
  exit 1
}
set library_file $::env(STACKLEAK_LIBERTY)
if {![file readable $library_file]} {
  puts "Error: $library_file cannot be read"
  exit 1
}

# OpenSTA prints a warning and carries on, so its report output is captured and searched.
sta::redirect_string_begin
set failed [catch {read_liberty $library_file} message]
set said [sta::redirect_string_end]

if {$said ne ""} {
  puts $said
}
if {$failed} {
  puts "Error: read_liberty $library_file: $message"
  exit 1
}
if {[regexp -nocase -line {^\s*\[?(warning|error)} $said]} {
  exit 1
}

set cells [llength [get_lib_cells */*]]
if {$cells == 0} {
  puts "Error: $library_file holds no cell"
  exit 1
}
puts "READ OK $cells cells"
exit 0
