# Lengths in um, every coordinate on the 5 nm grid. Wires are centre lines at
# minimum width. Magic's extresist leaves a straight wire as one resistor, so
# the drawing labels each wire every pitch um and where it crosses a cell
# outline, and each label starts a new resistor.

stage straight_m1 {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d1}}
        {x 404.39 y 0 cells {r1 tap}}
    }
    instances {
        d1 {cell buf_8 pins {A d1_A X straight_m1}}
        r1 {cell inv_1 pins {A straight_m1 Y r1_Y}}
    }
    wires {
        {net straight_m1 layer met1 points {{4.835 1.19} {404.835 1.19}}}
    }
    contacts {
        {pin d1:X x 4.835 y 1.19}
        {pin r1:A x 404.835 y 1.19}
    }
}

stage straight_m2 {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d1}}
        {x 1506.8 y 0 cells {r1 tap}}
    }
    instances {
        d1 {cell buf_8 pins {A d1_A X straight_m2}}
        r1 {cell nand2_1 pins {A straight_m2 B r1_B Y r1_Y}}
    }
    wires {
        {net straight_m2 layer met1 points {{4.835 1.19} {6.3 1.19}}}
        {net straight_m2 layer met2 points {{6.3 1.19} {1506.3 1.19}}}
        {net straight_m2 layer met1 points {{1506.3 1.19} {1507.945 1.19}}}
    }
    contacts {
        {pin d1:X x 4.835 y 1.19}
        {pin r1:A x 1507.945 y 1.19}
    }
    vias {
        {x 6.3 y 1.19}
        {x 1506.3 y 1.19}
    }
}

# The sinks sit in rows of their own, 120, 230 and 310 um of wire from the
# driver. Met2 straps at the left join the rails of the four rows.
stage tree3 {
    pitch 10
    straps {VGND 0.5 VPWR 1.5}
    groups {
        {x 2.5 y 30 cells {tap d1}}
        {x 107.835 y 50 cells {r1 tap}}
        {x 207.835 y 0 cells {r2 tap}}
        {x 307.835 y 40 cells {r3 tap}}
    }
    instances {
        d1 {cell buf_8 pins {A d1_A X tree3}}
        r1 {cell nand2_1 pins {A tree3 B r1_B Y r1_Y}}
        r2 {cell nand2_1 pins {A tree3 B r2_B Y r2_Y}}
        r3 {cell buf_8 pins {A tree3 X r3_X}}
    }
    wires {
        {net tree3 layer met1 points {{7.335 31.19} {307.335 31.19}}}
        {net tree3 layer met2 points {{107.335 31.19} {107.335 51.19}}}
        {net tree3 layer met1 points {{107.335 51.19} {108.98 51.19}}}
        {net tree3 layer met2 points {{207.335 31.19} {207.335 1.19}}}
        {net tree3 layer met1 points {{207.335 1.19} {208.98 1.19}}}
        {net tree3 layer met2 points {{307.335 31.19} {307.335 41.19}}}
        {net tree3 layer met1 points {{307.335 41.19} {308.07 41.19}}}
    }
    contacts {
        {pin d1:X x 7.335 y 31.19}
        {pin r1:A x 108.98 y 51.19}
        {pin r2:A x 208.98 y 1.19}
        {pin r3:A x 308.07 y 41.19}
    }
    vias {
        {x 107.335 y 31.19}
        {x 107.335 y 51.19}
        {x 207.335 y 31.19}
        {x 207.335 y 1.19}
        {x 307.335 y 31.19}
        {x 307.335 y 41.19}
    }
}

# The wires run 600 um side by side at minimum width and spacing. Where the
# aggressor passes over the victim's driver and receiver it steps up by 0.06 um
# to keep its spacing to their contact pads.
stage coupled {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d2 d1}}
        {x 606.54 y 0 cells {r1 r2 tap}}
    }
    instances {
        d1 {cell inv_1 pins {A d1_A Y victim}}
        d2 {cell buf_8 pins {A d2_A X aggressor}}
        r1 {cell nand2_1 pins {A victim B r1_B Y r1_Y}}
        r2 {cell inv_1 pins {A aggressor Y r2_Y}}
    }
    wires {
        {net victim layer met1 points {{6.885 1.19} {607.685 1.19}}}
        {net aggressor layer met1 points {
            {4.835 1.53} {7.36 1.53} {7.36 1.47} {607.36 1.47} {607.36 1.53} {608.365 1.53} {608.365 1.19}
        }}
    }
    contacts {
        {pin d1:Y x 6.885 y 1.19}
        {pin d2:X x 4.835 y 1.53}
        {pin r1:A x 607.685 y 1.19}
        {pin r2:A x 608.365 y 1.19}
    }
}

# The bus runs at 1.53 um, clear of the met1 strap that ebufn_4 carries at
# 1.075 to 1.305 um.
stage bus2 {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d1 d2}}
        {x 211.77 y 0 cells {r1 tap}}
    }
    instances {
        d1 {cell ebufn_4 pins {A d1_A TE_B d1_TE_B Z bus2}}
        d2 {cell ebufn_4 pins {A d2_A TE_B d2_TE_B Z bus2}}
        r1 {cell inv_1 pins {A bus2 Y r1_Y}}
    }
    wires {
        {net bus2 layer met1 points {{6.235 1.53} {212.215 1.53} {212.215 1.19}}}
    }
    contacts {
        {pin d1:Z x 6.235 y 1.53}
        {pin d2:Z x 12.215 y 1.53}
        {pin r1:A x 212.215 y 1.19}
    }
}

# The full adder's COUT sits at its left edge and its A and B pins run on met1
# across the cell, so the driver stands right of the receiver and the wire leaves
# the contact to the left.
stage carry {
    pitch 10
    groups {
        {x 0 y 0 cells {tap r1}}
        {x 200.73 y 0 cells {d1 tap}}
    }
    instances {
        d1 {cell fa_1 pins {A d1_A B d1_B CIN d1_CIN COUT carry SUM d1_SUM}}
        r1 {cell inv_1 pins {A carry Y r1_Y}}
    }
    wires {
        {net carry layer met1 points {{200.905 1.19} {0.905 1.19}}}
    }
    contacts {
        {pin d1:COUT x 200.905 y 1.19}
        {pin r1:A x 0.905 y 1.19}
    }
}

# The receivers sit in four rows 4 um apart, r2 beside the driver, each with its
# A pin just right of a met2 spine. The spine runs over a column of tap cells,
# which hold no met1 but their rails, so that no stretch of it lies over a cell
# on its net. The driver's group comes first because the supply ports are
# labelled on the first group's rails, and on r1's row the spine's label at 2.72
# um would lie under VPWR, which Magic cannot then make a port.
stage fanout {
    pitch 10
    straps {VGND 0.5 VPWR 1.5}
    groups {
        {x 2.5 y 4 cells {d1 tap r2}}
        {x 3.88 y 0 cells {tap r1}}
        {x 3.88 y 8 cells {tap r3}}
        {x 3.88 y 12 cells {tap r4}}
    }
    instances {
        d1 {cell inv_1 pins {A d1_A Y fanout}}
        r1 {cell buf_8 pins {A fanout X r1_X}}
        r2 {cell buf_8 pins {A fanout X r2_X}}
        r3 {cell buf_8 pins {A fanout X r3_X}}
        r4 {cell buf_8 pins {A fanout X r4_X}}
    }
    wires {
        {net fanout layer met1 points {{3.405 5.19} {4.575 5.19}}}
        {net fanout layer met2 points {{4.11 5.19} {4.11 1.19}}}
        {net fanout layer met1 points {{4.11 1.19} {4.575 1.19}}}
        {net fanout layer met2 points {{4.11 5.19} {4.11 13.19}}}
        {net fanout layer met1 points {{4.11 9.19} {4.575 9.19}}}
        {net fanout layer met1 points {{4.11 13.19} {4.575 13.19}}}
    }
    contacts {
        {pin d1:Y x 3.405 y 5.19}
        {pin r1:A x 4.575 y 1.19}
        {pin r2:A x 4.575 y 5.19}
        {pin r3:A x 4.575 y 9.19}
        {pin r4:A x 4.575 y 13.19}
    }
    vias {
        {x 4.11 y 1.19}
        {x 4.11 y 5.19}
        {x 4.11 y 9.19}
        {x 4.11 y 13.19}
    }
}

# Long minimum-width lines behind buf_8, where the far charge sits behind most
# of the wire's resistance. The line runs over each receiver on it, so that
# stretch folds into the receiver's pin, and it ends at the far receiver.
stage long_m1 {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d1}}
        {x 100 y 0 cells {r1 tap}}
        {x 1300 y 0 cells {r2 tap}}
        {x 2400 y 0 cells {r3 tap}}
    }
    instances {
        d1 {cell buf_8 pins {A d1_A X long_m1}}
        r1 {cell inv_1 pins {A long_m1 Y r1_Y}}
        r2 {cell buf_8 pins {A long_m1 X r2_X}}
        r3 {cell nand2_1 pins {A long_m1 B r3_B Y r3_Y}}
    }
    wires {
        {net long_m1 layer met1 points {{4.835 1.19} {2401.145 1.19}}}
    }
    contacts {
        {pin d1:X x 4.835 y 1.19}
        {pin r1:A x 100.445 y 1.19}
        {pin r2:A x 1300.235 y 1.19}
        {pin r3:A x 2401.145 y 1.19}
    }
}

stage long_m2 {
    pitch 10
    groups {
        {x 0 y 0 cells {tap d1}}
        {x 50 y 0 cells {r1 tap}}
        {x 2800 y 0 cells {r2 tap}}
    }
    instances {
        d1 {cell buf_8 pins {A d1_A X long_m2}}
        r1 {cell nand2_1 pins {A long_m2 B r1_B Y r1_Y}}
        r2 {cell nor3_1 pins {A r2_A B r2_B C long_m2 Y r2_Y}}
    }
    wires {
        {net long_m2 layer met1 points {{4.835 1.19} {6.3 1.19}}}
        {net long_m2 layer met2 points {{6.3 1.19} {2799.7 1.19}}}
        {net long_m2 layer met1 points {{49.8 1.19} {51.145 1.19}}}
        {net long_m2 layer met1 points {{2799.7 1.19} {2800.235 1.19}}}
    }
    contacts {
        {pin d1:X x 4.835 y 1.19}
        {pin r1:A x 51.145 y 1.19}
        {pin r2:C x 2800.235 y 1.19}
    }
    vias {
        {x 6.3 y 1.19}
        {x 49.8 y 1.19}
        {x 2799.7 y 1.19}
    }
}

# A path of five stages in one row, from port c1_A1_N to port c6_Y, where
# chain5 runs on through r1 and r2 to c6, the last of its three receivers.
# a2bb2o_1 has X at its left edge, so chain1 climbs to met2 over the tap beside
# it and crosses the cell on met2. Its via stands 0.45 um from the contact,
# since closer pads leave a met1 notch under the 0.14 um spacing. The wire into
# mux2i_2 passes 0.155 um above the met1 strap that the cell carries at 0.735
# to 0.965 um.
stage chain {
    pitch 10
    groups {
        {x 0 y 0 cells {tap c1}}
        {x 200.5 y 0 cells {c2 tap}}
        {x 351.4 y 0 cells {c3 tap}}
        {x 953.7 y 0 cells {c4 tap}}
        {x 1254.695 y 0 cells {c5 tap}}
        {x 1378.89 y 0 cells {r1 tap}}
        {x 1508.625 y 0 cells {r2 tap}}
        {x 1654.675 y 0 cells {c6 tap}}
    }
    instances {
        c1 {cell a2bb2o_1 pins {A1_N c1_A1_N A2_N c1_A2_N B1 c1_B1 B2 c1_B2 X chain1}}
        c2 {cell inv_1 pins {A chain1 Y chain2}}
        c3 {cell nand2_1 pins {A c3_A B chain2 Y chain3}}
        c4 {cell nor3_1 pins {A c4_A B c4_B C chain3 Y chain4}}
        c5 {cell buf_8 pins {A chain4 X chain5}}
        r1 {cell nand2_1 pins {A r1_A B chain5 Y r1_Y}}
        r2 {cell inv_1 pins {A chain5 Y r2_Y}}
        c6 {cell mux2i_2 pins {A0 c6_A0 A1 chain5 S c6_S Y c6_Y}}
    }
    wires {
        {net chain1 layer met1 points {{0.63 1.19} {0.18 1.19}}}
        {net chain1 layer met2 points {{0.18 1.19} {200 1.19}}}
        {net chain1 layer met1 points {{200 1.19} {200.945 1.19}}}
        {net chain2 layer met1 points {{201.405 1.19} {351.58 1.19}}}
        {net chain3 layer met1 points {{352.085 1.19} {353.7 1.19}}}
        {net chain3 layer met2 points {{353.7 1.19} {953.2 1.19}}}
        {net chain3 layer met1 points {{953.2 1.19} {953.875 1.19}}}
        {net chain4 layer met1 points {{954.93 1.19} {1254.93 1.19}}}
        {net chain5 layer met1 points {{1259.07 1.19} {1659.07 1.19}}}
    }
    contacts {
        {pin c1:X x 0.63 y 1.19}
        {pin c2:A x 200.945 y 1.19}
        {pin c2:Y x 201.405 y 1.19}
        {pin c3:B x 351.58 y 1.19}
        {pin c3:Y x 352.085 y 1.19}
        {pin c4:C x 953.875 y 1.19}
        {pin c4:Y x 954.93 y 1.19}
        {pin c5:A x 1254.93 y 1.19}
        {pin c5:X x 1259.07 y 1.19}
        {pin r1:B x 1379.07 y 1.19}
        {pin r2:A x 1509.07 y 1.19}
        {pin c6:A1 x 1659.07 y 1.19}
    }
    vias {
        {x 0.18 y 1.19}
        {x 200 y 1.19}
        {x 353.7 y 1.19}
        {x 953.2 y 1.19}
    }
}
