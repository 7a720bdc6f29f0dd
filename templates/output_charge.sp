* jadel output charge: @CELL@ @PIN@ when @STATE@
@HEADER@
.include @NETLIST@

vhigh high 0 @VDD@
vlow low 0 0
xdut @PORTS@ @CELL@
vout out 0 pwl(0 0 @RAMP@ @VDD@ @END@ 0)

.measure tran up integ i(vout) from=0 to=@RAMP@
.measure tran down integ i(vout) from=@RAMP@ to=@END@

.save i(vout)
.options trtol=0.1 reltol=1e-4
.tran @STEP@ @END@ 0 @TMAX@
.end
