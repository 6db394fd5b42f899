* stackleak cell states: operating point of every input state of @CELL@ at @CORNER@

* MODELS AND CELL
.lib cornerMOSlv.lib @MODELS@
.include @CELL_NETLIST@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=@ABSTOL@ vntol=@VNTOL@ gmin=1e-15

* SUPPLIES AND INPUTS
Vsupply_VDD VDD 0 dc @VDD@
Vsupply_VSS VSS 0 dc 0
@INPUT_SOURCES@

* CELL, OUTPUT UNLOADED
Xcell @PINS@ @CELL@

.control
set num_threads=1
set filetype=binary
save @SAVES@

@STATES@
quit
.endc

.end
