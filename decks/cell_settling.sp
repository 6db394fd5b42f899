* stackleak cell settling: @CELL@ @TRANSITION@ at @CORNER@

* MODELS AND CELL
.lib cornerMOSlv.lib @MODELS@
.include @CELL_NETLIST@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=@ABSTOL@ vntol=@VNTOL@ gmin=1e-15
* Gear (BDF2) has the order of trap and leaves every tolerance as it is. Trap carries the
* step error of the edge on as an undamped point-to-point swing in the capacitor currents,
* about 1e-9 A in the VSS branch of a21oi_1 (A2 011 to 001) against 7e-11 A of leakage. That
* is the branch on which a trap run of this edge stopped with "Timestep too small" at 3.84 us.
* The truncation test allows reltol times the larger of a charge and chgtol. The default chgtol
* of 1e-14 C is above the charge of every net here and let fast nets move by 1.5 % in t90, so
* chgtol is set to hold reltol times chgtol at 1e-23 C. At 1e-24 C the step collapses at the
* start of some edges with "Timestep too small" on a source branch.
.options method=gear chgtol=@CHGTOL@

* SUPPLIES AND INPUTS
* The dc value of every input is its new-state level, which the op uses. The initial point of
* the tran takes the PWL value at time zero instead, so the tran starts from the old state.
Vsupply_VDD VDD 0 dc @VDD@
Vsupply_VSS VSS 0 dc 0
@INPUT_SOURCES@

* CELL, OUTPUT UNLOADED
Xcell @PINS@ @CELL@

.control
set num_threads=1
set filetype=binary
save @SAVES@

op
write @OP_RAW@

tran @PRINT_STEP@ @SPAN@
write @TRAN_RAW@
quit
.endc

.end
