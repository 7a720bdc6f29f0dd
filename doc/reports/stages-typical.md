# Stage delays, typical corner

Run: `bin/jadel check -against "spice sta" -stages all -corner typical`, on 2026-12-20. Every value is in `build/check/stages-typical.csv`.

Each case in `tests/cases/stages.tcl` is a driver arc on a drawn net, timed at three input slews that lie off every index of the driver's tables and at both output edges. The reference is ngspice on each cell's characterised netlist joined by the net's unreduced SPEF, with the header's driver waveform on the driver input and every side input tied. The awe stage drives the reduced network of the loaded net with the cell's own output current and the output's own capacitance, gated so that a lumped load of the net's capacitance gives the table back. Neighbours of a coupled net are held by their drivers' own output current. OpenSTA reads the same Liberty, netlist and SPEF.

The awe gate passes: its worst figure is bus2_d1 ebufn_4 A->Z when !TE_B at 0.035 ns, output fall, d1:Z delay: 197.76 ps against 189.20 ps (+4.53%, 9.46 ps allowed), 0.91 times the allowance of 5% or 2 ps. The other models are reported and not gated. awe_pi is awe's driving-point pi model under the current alone, with each sink through its poles and residues, reduced at the 5% and 10 GHz of the stage before the long lines. pi3 and lumped drive their own pi models that way, and dmp is the awe net behind the Thevenin source of Dartu, Menezes and Pileggi.

## Error histograms

Counts of errors against ngspice in units of each figure's allowance, signed, so that the gate's bound is -1 to 1. Cell rows hold the driver's delay and slew, wire and coupled rows each sink's delay from the driver pin and its slew.

### Cell rise

| error | awe | awe_pi | pi3 | lumped | dmp | sta_default | sta_arnoldi |
|---|---|---|---|---|---|---|---|
| up to -2 | 0 | 0 | 0 | 0 | 0 | 12 | 3 |
| -2 to -1 | 0 | 0 | 0 | 3 | 7 | 6 | 0 |
| -1 to -0.5 | 3 | 3 | 3 | 9 | 2 | 9 | 0 |
| -0.5 to 0 | 38 | 30 | 35 | 18 | 25 | 7 | 26 |
| 0 to 0.5 | 25 | 27 | 21 | 13 | 17 | 14 | 18 |
| 0.5 to 1 | 6 | 12 | 13 | 12 | 6 | 4 | 8 |
| 1 to 2 | 0 | 0 | 0 | 2 | 3 | 14 | 5 |
| above 2 | 0 | 0 | 0 | 15 | 12 | 6 | 12 |

### Cell fall

| error | awe | awe_pi | pi3 | lumped | dmp | sta_default | sta_arnoldi |
|---|---|---|---|---|---|---|---|
| up to -2 | 0 | 0 | 0 | 0 | 0 | 8 | 0 |
| -2 to -1 | 0 | 5 | 6 | 0 | 0 | 1 | 0 |
| -1 to -0.5 | 10 | 8 | 6 | 11 | 7 | 0 | 0 |
| -0.5 to 0 | 40 | 39 | 40 | 22 | 27 | 11 | 7 |
| 0 to 0.5 | 16 | 14 | 16 | 6 | 17 | 27 | 28 |
| 0.5 to 1 | 6 | 6 | 4 | 6 | 11 | 12 | 6 |
| 1 to 2 | 0 | 0 | 0 | 3 | 2 | 5 | 9 |
| above 2 | 0 | 0 | 0 | 24 | 8 | 8 | 22 |

### Wire

| error | awe | awe_pi | pi3 | lumped | dmp | sta_default | sta_arnoldi |
|---|---|---|---|---|---|---|---|
| up to -2 | 0 | 3 | 21 | 48 | 0 | 36 | 12 |
| -2 to -1 | 0 | 1 | 8 | 43 | 5 | 22 | 0 |
| -1 to -0.5 | 26 | 41 | 42 | 38 | 16 | 8 | 9 |
| -0.5 to 0 | 161 | 133 | 75 | 59 | 117 | 47 | 48 |
| 0 to 0.5 | 23 | 32 | 46 | 16 | 15 | 58 | 57 |
| 0.5 to 1 | 6 | 6 | 18 | 6 | 12 | 3 | 12 |
| 1 to 2 | 0 | 0 | 6 | 0 | 28 | 19 | 25 |
| above 2 | 0 | 0 | 0 | 6 | 23 | 23 | 53 |

### Coupled

| error | awe | awe_pi | pi3 | lumped | dmp | sta_default | sta_arnoldi |
|---|---|---|---|---|---|---|---|
| up to -2 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -1 to -0.5 | 0 | 0 | 0 | 3 | 0 | 6 | 0 |
| -0.5 to 0 | 23 | 21 | 21 | 3 | 3 | 6 | 6 |
| 0 to 0.5 | 1 | 3 | 3 | 0 | 3 | 0 | 6 |
| 0.5 to 1 | 0 | 0 | 0 | 3 | 6 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 3 | 0 | 0 | 0 |
| above 2 | 0 | 0 | 0 | 6 | 12 | 12 | 12 |

## Effective capacitance

awe's Ceff over the net's whole capacitance, receiver pins included, least and greatest over the input slews. Ceff holds the charge delivered to the net by the driver's delay, counted as the driver's load index counts it: the driver's own output capacitance is left out, and a three-state driver's Liberty pin capacitance is in.

| case | total (fF) | rise | fall |
|---|---|---|---|
| aggressor | 102.76 | 0.53 to 0.54 | 0.46 |
| bus2_d1 | 41.41 | 0.99 | 0.99 |
| bus2_d2 | 41.41 | 1.00 | 0.99 |
| carry_b | 21.67 | 0.99 | 0.99 |
| carry_cin | 21.67 | 0.99 | 0.99 |
| fanout | 24.62 | 1.00 | 1.00 |
| long_m1 | 244.90 | 0.40 | 0.25 |
| long_m2 | 236.08 | 0.36 | 0.23 |
| straight_m1 | 41.20 | 0.90 to 0.91 | 0.85 |
| straight_m2 | 126.81 | 0.59 to 0.60 | 0.40 |
| tree3 | 40.70 | 0.91 to 0.92 | 0.86 to 0.87 |
| victim | 103.24 | 0.95 | 0.90 |

## Worst figure per model

| model | worst | of allowance |
|---|---|---|
| awe | bus2_d1 ebufn_4 A->Z when !TE_B at 0.035 ns, output fall, d1:Z delay: 197.76 ps against 189.20 ps (+4.53%, 9.46 ps allowed) | 0.91 |
| awe_pi | long_m2 buf_8 A->X at 0.25 ns, output fall, r1:A slew: 85.71 ps against 96.27 ps (-10.96%, 4.81 ps allowed) | 2.19 |
| pi3 | long_m1 buf_8 A->X at 0.035 ns, output fall, r2:A slew: 241.70 ps against 367.13 ps (-34.17%, 18.36 ps allowed) | 6.83 |
| lumped | long_m2 buf_8 A->X at 0.035 ns, output rise, d1:X delay: 298.60 ps against 154.88 ps (+92.80%, 7.74 ps allowed) | 18.56 |
| dmp | aggressor buf_8 A->X at 0.1 ns, output rise, d2:X slew: 172.16 ps against 120.83 ps (+42.48%, 6.04 ps allowed) | 8.50 |
| sta_default | aggressor buf_8 A->X at 0.1 ns, output fall, d2:X slew: 76.23 ps against 57.94 ps (+31.57%, 2.90 ps allowed) | 6.31 |
| sta_arnoldi | long_m1 buf_8 A->X at 0.25 ns, output fall, d1:X slew: 151.02 ps against 94.01 ps (+60.64%, 4.70 ps allowed) | 12.13 |

## awe and OpenSTA per stage

Delays in ps from the input threshold at the middle slew, at the driver pin and at the sink with the largest ngspice delay. The last two columns are awe less OpenSTA.

| case | slew (ns) | edge | node | ngspice | awe | OpenSTA default | OpenSTA arnoldi | awe less default | awe less arnoldi |
|---|---|---|---|---|---|---|---|---|---|
| aggressor | 0.1 | fall | d2:X | 162.12 | 162.33 | 174.96 | 173.24 | -12.63 | -10.91 |
| aggressor | 0.1 | fall | r2:A | 180.36 | 180.33 | 201.17 | 203.85 | -20.84 | -23.52 |
| aggressor | 0.1 | rise | d2:X | 149.69 | 150.15 | 181.02 | 177.88 | -30.87 | -27.73 |
| aggressor | 0.1 | rise | r2:A | 170.39 | 170.70 | 208.55 | 208.50 | -37.85 | -37.80 |
| bus2_d1 | 0.1 | fall | d1:Z | 217.49 | 226.12 | 226.91 | 227.38 | -0.80 | -1.27 |
| bus2_d1 | 0.1 | fall | r1:A | 219.88 | 228.45 | 229.33 | 229.84 | -0.88 | -1.38 |
| bus2_d1 | 0.1 | rise | d1:Z | 265.29 | 261.01 | 261.63 | 262.21 | -0.62 | -1.20 |
| bus2_d1 | 0.1 | rise | r1:A | 267.84 | 263.41 | 264.05 | 264.64 | -0.64 | -1.23 |
| bus2_d2 | 0.1 | fall | d2:Z | 217.59 | 226.22 | 227.01 | 227.42 | -0.79 | -1.20 |
| bus2_d2 | 0.1 | fall | r1:A | 219.83 | 228.39 | 229.26 | 229.70 | -0.87 | -1.31 |
| bus2_d2 | 0.1 | rise | d2:Z | 265.43 | 261.12 | 261.74 | 262.25 | -0.62 | -1.12 |
| bus2_d2 | 0.1 | rise | r1:A | 267.80 | 263.35 | 263.99 | 264.51 | -0.64 | -1.16 |
| carry_b | 0.1 | fall | d1:COUT | 583.96 | 580.75 | 583.29 | 584.09 | -2.54 | -3.34 |
| carry_b | 0.1 | fall | r1:A | 586.13 | 582.85 | 585.48 | 586.29 | -2.63 | -3.44 |
| carry_b | 0.1 | rise | d1:COUT | 309.01 | 308.91 | 309.93 | 309.72 | -1.01 | -0.81 |
| carry_b | 0.1 | rise | r1:A | 311.33 | 311.08 | 312.11 | 311.93 | -1.04 | -0.85 |
| carry_cin | 0.1 | fall | d1:COUT | 584.01 | 582.29 | 584.80 | 585.59 | -2.51 | -3.30 |
| carry_cin | 0.1 | fall | r1:A | 586.18 | 584.40 | 586.99 | 587.79 | -2.59 | -3.40 |
| carry_cin | 0.1 | rise | d1:COUT | 312.05 | 311.93 | 312.94 | 312.74 | -1.01 | -0.81 |
| carry_cin | 0.1 | rise | r1:A | 314.37 | 314.09 | 315.13 | 314.94 | -1.03 | -0.85 |
| fanout | 0.1 | fall | d1:Y | 133.56 | 133.44 | 156.24 | 156.33 | -22.81 | -22.89 |
| fanout | 0.1 | fall | r4:A | 133.77 | 133.62 | 156.48 | 156.57 | -22.86 | -22.94 |
| fanout | 0.1 | rise | d1:Y | 242.74 | 242.60 | 258.13 | 258.11 | -15.53 | -15.51 |
| fanout | 0.1 | rise | r4:A | 243.02 | 242.82 | 258.37 | 258.34 | -15.55 | -15.53 |
| long_m1 | 0.1 | fall | d1:X | 169.19 | 169.48 | 173.81 | 170.94 | -4.34 | -1.46 |
| long_m1 | 0.1 | fall | r3:A | 403.07 | 402.58 | 396.04 | 425.08 | +6.54 | -22.50 |
| long_m1 | 0.1 | rise | d1:X | 192.94 | 194.99 | 207.09 | 188.33 | -12.10 | +6.66 |
| long_m1 | 0.1 | rise | r3:A | 476.16 | 476.59 | 452.17 | 486.73 | +24.42 | -10.13 |
| long_m2 | 0.1 | fall | d1:X | 165.72 | 166.18 | 170.88 | 167.93 | -4.70 | -1.76 |
| long_m2 | 0.1 | fall | r2:C | 423.70 | 423.76 | 414.19 | 445.35 | +9.58 | -21.58 |
| long_m2 | 0.1 | rise | d1:X | 178.50 | 180.46 | 190.96 | 176.36 | -10.50 | +4.11 |
| long_m2 | 0.1 | rise | r2:C | 488.54 | 489.17 | 462.52 | 501.39 | +26.66 | -12.21 |
| straight_m1 | 0.1 | fall | d1:X | 154.68 | 154.26 | 154.64 | 154.47 | -0.38 | -0.22 |
| straight_m1 | 0.1 | fall | r1:A | 162.37 | 161.87 | 162.29 | 162.26 | -0.42 | -0.39 |
| straight_m1 | 0.1 | rise | d1:X | 131.85 | 131.48 | 132.02 | 131.84 | -0.54 | -0.37 |
| straight_m1 | 0.1 | rise | r1:A | 139.87 | 139.39 | 139.80 | 139.62 | -0.40 | -0.22 |
| straight_m2 | 0.1 | fall | d1:X | 164.47 | 164.14 | 166.08 | 165.50 | -1.94 | -1.37 |
| straight_m2 | 0.1 | fall | r1:A | 245.65 | 245.29 | 242.02 | 253.57 | +3.27 | -8.28 |
| straight_m2 | 0.1 | rise | d1:X | 170.11 | 171.18 | 174.44 | 166.87 | -3.26 | +4.31 |
| straight_m2 | 0.1 | rise | r1:A | 263.81 | 264.76 | 254.77 | 264.94 | +9.99 | -0.18 |
| tree3 | 0.1 | fall | d1:X | 154.74 | 154.35 | 155.87 | 155.66 | -1.53 | -1.32 |
| tree3 | 0.1 | fall | r3:A | 161.39 | 160.77 | 162.85 | 162.76 | -2.08 | -2.00 |
| tree3 | 0.1 | rise | d1:X | 132.71 | 132.42 | 134.11 | 133.90 | -1.69 | -1.48 |
| tree3 | 0.1 | rise | r3:A | 139.83 | 139.31 | 141.18 | 140.96 | -1.86 | -1.65 |
| victim | 0.1 | fall | d1:Y | 369.75 | 370.17 | 387.78 | 397.29 | -17.61 | -27.12 |
| victim | 0.1 | fall | r1:A | 398.55 | 398.73 | 416.00 | 426.54 | -17.27 | -27.81 |
| victim | 0.1 | rise | d1:Y | 686.81 | 687.66 | 703.39 | 699.58 | -15.73 | -11.92 |
| victim | 0.1 | rise | r1:A | 716.43 | 716.48 | 731.75 | 728.45 | -15.27 | -11.97 |
