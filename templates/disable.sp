* jadel three-state disable: @CELL@ @RELATED@ to @PIN@ when @WHEN@, @POINTS@ slews
@HEADER@
.include @NETLIST@

vhigh high 0 {vdd}
vlow low 0 0

*@begin copy
vin@K@ in@K@ 0 pwl(@RAMP@)
xdut@K@ @PORTS@ @CELL@
vmid@K@ out@K@ 0 {vdd/2}
*@end copy

.save @SAVES@
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @STOP@ 0 @TMAX@

* The levels are shares of each copy's enabled current, which is known only
* after the run, so these measures run in the control section.
.control
run
*@begin measure
meas tran on_@K@ find i(vmid@K@) at=@T1@
let share_@K@ = @SHARE@ * on_@K@
let upper_@K@ = @UPPER@ * on_@K@
let lower_@K@ = @LOWER@ * on_@K@
meas tran d_@K@ trig v(in@K@) val=@IN@ @INEDGE@=1 td=@T1@ targ i(vmid@K@) val=$&share_@K@ cross=1 td=@T1@
meas tran s_@K@ trig i(vmid@K@) val=$&upper_@K@ cross=1 td=@T1@ targ i(vmid@K@) val=$&lower_@K@ cross=1 td=@T1@
*@end measure
.endc
.end
