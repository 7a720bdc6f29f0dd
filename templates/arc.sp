* jadel arc: @CELL@ @RELATED@ to @PIN@ when @WHEN@, @POINTS@ points
@HEADER@
.include @NETLIST@

vhigh high 0 {vdd}
vlow low 0 0

*@begin copy
vin@K@ in@K@ 0 pwl(@RAMP@)
xdut@K@ @PORTS@ @CELL@
cload@K@ out@K@ 0 @LOAD@
*@end copy

*@begin measure
.measure tran d1_@K@ trig v(in@K@) val=@IN1@ @INEDGE1@=1 td=@T1@ targ v(out@K@) val=@OUT1@ @OUTEDGE1@=1 td=@T1@
.measure tran s1_@K@ trig v(out@K@) val=@SA1@ @OUTEDGE1@=1 td=@T1@ targ v(out@K@) val=@SB1@ @OUTEDGE1@=1 td=@T1@
.measure tran e1_@K@ find v(out@K@) at=@END1@
.measure tran d2_@K@ trig v(in@K@) val=@IN2@ @INEDGE2@=1 td=@T2@ targ v(out@K@) val=@OUT2@ @OUTEDGE2@=1 td=@T2@
.measure tran s2_@K@ trig v(out@K@) val=@SA2@ @OUTEDGE2@=1 td=@T2@ targ v(out@K@) val=@SB2@ @OUTEDGE2@=1 td=@T2@
.measure tran e2_@K@ find v(out@K@) at=@END2@
*@end measure

.save @SAVES@
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @STOP@ 0 @TMAX@
.end
