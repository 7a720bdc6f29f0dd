* jadel RC network replay: @TITLE@
vdrive @DRIVER@ 0 pwl(@RAMP@)
@QUIET@
@ELEMENTS@
@LOADS@

@MEASURES@

.options reltol=1e-6
.tran @STEP@ @STOP@ 0 @TMAX@
.end
