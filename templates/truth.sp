* jadel truth table: @CELL@, @VECTORS@ vectors, free and pulled copies
@HEADER@
.include @NETLIST@

vhigh vdd 0 {vdd}
vmid mid 0 {vdd/2}

@COPIES@

.control
op
@PRINTS@
.endc
.end
