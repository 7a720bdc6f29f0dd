# OpenSTA returns 0 after warnings, so jadel::nets::read_in_sta reads the
# output of this procedure and fails on any warning or error in it.

proc read_stage {libraries verilog spef top nets} {
    foreach library $libraries {
        read_liberty $library
    }
    read_verilog $verilog
    link_design $top
    read_spef $spef

    # Annotated wire capacitance of each drawn net
    foreach net $nets {
        report_net -digits 6 $net
    }
}
