* jadel path: @TITLE@
@HEADER@
@INCLUDES@

vhigh high 0 {vdd}
vlow low 0 0
vin @INPUT@ 0 pwl(@RAMP@)

@CELLS@

@ELEMENTS@

.measure tran delay trig v(@INPUT@) val=@IN@ @INEDGE@=1 targ v(@OUTPUT@) val=@OUT@ @OUTEDGE@=1
.measure tran last trig v(@INPUT@) val=@IN@ @INEDGE@=1 targ v(@OUTPUT@) val=@OUT@ @OUTEDGE@=last
.measure tran transition trig v(@OUTPUT@) val=@SA@ @OUTEDGE@=1 targ v(@OUTPUT@) val=@SB@ @OUTEDGE@=1
.measure tran before find v(@OUTPUT@) at=@BEFORE@
.measure tran after find v(@OUTPUT@) at=@AFTER@

.save v(@INPUT@) v(@OUTPUT@)
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @STOP@ 0 @TMAX@
.end
