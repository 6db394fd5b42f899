* stackleak off-grid points: @KEY@ at @CORNER@

* MODELS
.lib cornerMOSlv.lib @MODELS@
.temp @TEMP@
.options gmin=1e-15 abstol=5e-16 reltol=1e-7 vntol=1e-10

* INDEX SOURCE
* One dc sweep runs over the point index, and each B-source maps it onto that point's voltage.
vxi xi 0 0
bd dd 0 v=pwl(v(xi), @DRAIN_PWL@)
bg gg 0 v=pwl(v(xi), @GATE_PWL@)
bs ss 0 v=pwl(v(xi), @SOURCE_PWL@)

* TERMINALS
vd dd d 0
vs ss s 0
vg gg g 0
vb bb b 0
vbody bb 0 @BODY@

* DEVICE
XD d g s b @MODEL@ @PARAMS@

.control
set num_threads=1
set filetype=binary
save @SAVE@
dc vxi 0 @LAST@ 1
write points.raw
quit
.endc

.end
