* jadel three-state enable: @CELL@ @RELATED@ to @PIN@ when @WHEN@, @POINTS@ points
@HEADER@
.include @NETLIST@

vhigh high 0 {vdd}
vlow low 0 0

* The hold switches keep each output at the rail opposite to its new level until
* just before the enable edge, then open for good.
vhold hold 0 pwl(0 {vdd} @OPEN@ {vdd} @OPENED@ 0)
.model holdswitch sw vt={vdd/2} vh=0 ron=@RON@ roff=@ROFF@

*@begin copy
vin@K@ in@K@ 0 pwl(@RAMP@)
xdut@K@ @PORTS@ @CELL@
cload@K@ out@K@ 0 @LOAD@
shold@K@ out@K@ @RAIL@ hold 0 holdswitch
*@end copy

*@begin measure
.measure tran b_@K@ find v(out@K@) at=@T1@
.measure tran d_@K@ trig v(in@K@) val=@IN@ @INEDGE@=1 td=@T1@ targ v(out@K@) val=@OUT@ @OUTEDGE@=1 td=@T1@
.measure tran s_@K@ trig v(out@K@) val=@SA@ @OUTEDGE@=1 td=@T1@ targ v(out@K@) val=@SB@ @OUTEDGE@=1 td=@T1@
.measure tran e_@K@ find v(out@K@) at=@END@
*@end measure

.save @SAVES@
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @STOP@ 0 @TMAX@
.end
