* stackleak block vectors: operating point of every standby vector of @BLOCK@ at @CORNER@

* MODELS AND BLOCK
.lib cornerMOSlv.lib @MODELS@
.include @BLOCK_NETLIST@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=@ABSTOL@ vntol=@VNTOL@ gmin=1e-15

* SUPPLIES AND INPUTS
Vsupply_VDD VDD 0 dc @VDD@
Vsupply_VSS VSS 0 dc 0
@INPUT_SOURCES@

* BLOCK, OUTPUTS UNLOADED
Xblock @PINS@ @BLOCK@

.control
set num_threads=1
set filetype=binary
save @SAVES@

* Where gmin and source stepping both fail, ngspice falls back to a transient operating point of 10 us
* by default, too short for a stack node to settle. This one runs 10 ms.
optran 1 1 1 1u 10m 0

@VECTORS@
quit
.endc

.end
