* jadel pin capacitance: @CELL@ @RELATED@ when @WHEN@
@HEADER@
.include @NETLIST@

vhigh high 0 {vdd}
vlow low 0 0

vin in 0 pwl(@RAMP@)
xdut @PORTS@ @CELL@
@LOADS@

.measure tran q1 integ i(vin) from=@T1@ to=@END1@
.measure tran q2 integ i(vin) from=@T2@ to=@END2@
.measure tran e1 find v(in) at=@END1@
.measure tran e2 find v(in) at=@END2@

.save v(in) i(vin)
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @STOP@ 0 @TMAX@
.end
