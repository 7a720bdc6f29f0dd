# Stages that jadel::check times against ngspice and OpenSTA. Every case runs
# at each input slew below and at both output edges. The slews lie off every
# index of the drivers' tables, so that no stage falls on a simulated point.

slews {0.035 0.1 0.25}

case straight_m1 net straight_m1 instance d1 arc {A X}
case straight_m2 net straight_m2 instance d1 arc {A X}
case tree3 net tree3 instance d1 arc {A X}
case victim net victim instance d1 arc {A Y}
case aggressor net aggressor instance d2 arc {A X}

# Either ebufn_4 drives the bus while the other is in Z.
case bus2_d1 net bus2 instance d1 arc {A Z} when !TE_B
case bus2_d2 net bus2 instance d2 arc {A Z} when !TE_B

# One arc of fa_1 in both of its side states
case carry_b net carry instance d1 arc {A COUT} when B&!CIN
case carry_cin net carry instance d1 arc {A COUT} when !B&CIN

case fanout net fanout instance d1 arc {A Y}

# Long lines that shield most of their capacitance from the driver
case long_m1 net long_m1 instance d1 arc {A X}
case long_m2 net long_m2 instance d1 arc {A X}
