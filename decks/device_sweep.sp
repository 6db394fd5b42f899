* stackleak device sweep: @KEY@ at @CORNER@

* MODELS
.lib cornerMOSlv.lib @MODELS@
.temp @TEMP@
* abstol sits above the rounding noise (up to about 3e-16 A) of the gate current through
* PSP's gate resistor. With abstol at 1e-16 to 3e-16 A the PMOS sweeps of sg13g2_nand3_1 and
* sg13g2_nor4_2 fell into gmin and source stepping, and some points returned gate currents
* off by nanoamperes (ngspice 45).
.options gmin=1e-15 abstol=5e-16 reltol=1e-7 vntol=1e-10

* INDEX SOURCES
* ngspice steps a dc sweep only uniformly, so the sweep runs over point indices and each
* B-source maps its index onto the non-uniform voltage axis. In the diagonal band the drain
* follows the source at a small offset instead.
vxd xd 0 0
vxs xs 0 0
bd dd 0 v=@DRAIN_VOLTAGE@
bs ss 0 v=@SOURCE_VOLTAGE@

* TERMINALS
* Each zero-volt source carries the current into its device terminal.
vd dd d 0
vs ss s 0
vg gg g 0
vgate gg 0 @GATE_START@
vb bb b 0
vbody bb 0 @BODY@

* DEVICE
XD d g s b @MODEL@ @PARAMS@

.control
* The band, the diagonal and the charge sub-grid are circuits of their own, loaded into this
* session by source, because a drain source that could switch between them and the grid would
* leave Vd and Vs of the grid up to 2 ulp apart, where PSP gives a channel current that the grid
* has not. Each plot is freed once written, so the session holds no more memory than it starts with.
set num_threads=1
set filetype=binary

* GRID
save @GRID_SAVE@
@GRID_STEPS@

* DIAGONAL BAND
source @BAND_CIRCUIT@
delete all
save @BAND_SAVE@
@BAND_STEPS@

* DIAGONAL
source @DIAGONAL_CIRCUIT@
delete all
save @DIAGONAL_SAVE@
@DIAGONAL_STEPS@

* CHARGE SUB-GRID
source @CHARGE_CIRCUIT@
delete all
save @CHARGE_SAVE@
@CHARGE_STEPS@
quit
.endc

.end
