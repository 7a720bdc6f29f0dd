# Net reduction, typical corner

Run: `bin/jadel reduce -against spice -spef {tests/cases/bus2.spef tests/cases/carry.spef tests/cases/chain.spef tests/cases/coupled.spef tests/cases/fanout.spef tests/cases/long_m1.spef tests/cases/long_m2.spef tests/cases/straight_m1.spef tests/cases/straight_m2.spef tests/cases/tree3.spef} -liberty {build/lib/typical} -tol 0.05`, on 2026-12-20, reading `tests/cases/bus2.spef`, `tests/cases/carry.spef`, `tests/cases/chain.spef`, `tests/cases/coupled.spef`, `tests/cases/fanout.spef`, `tests/cases/long_m1.spef`, `tests/cases/long_m2.spef`, `tests/cases/straight_m1.spef`, `tests/cases/straight_m2.spef`, `tests/cases/tree3.spef`, `build/lib/typical/sky130_fd_sc_hd__a2bb2o_1.lib`, `build/lib/typical/sky130_fd_sc_hd__buf_8.lib`, `build/lib/typical/sky130_fd_sc_hd__ebufn_4.lib`, `build/lib/typical/sky130_fd_sc_hd__fa_1.lib`, `build/lib/typical/sky130_fd_sc_hd__inv_1.lib`, `build/lib/typical/sky130_fd_sc_hd__mux2i_2.lib`, `build/lib/typical/sky130_fd_sc_hd__nand2_1.lib`, `build/lib/typical/sky130_fd_sc_hd__nor3_1.lib`.

Each drawn net is reduced by `jadel::reduce` with `-tol 0.05 -fmax 100e9` (awe), and by pi3 and lumped. ngspice then drives the unreduced SPEF network and the awe network from each driver pin with the same ideal ramp (40 ps from 20% to 80%), for a rising and a falling edge, with every receiver and three-state pin loaded by its capacitance from our Liberty for that edge. Drivers of other nets in the file are held at 0 V, so coupling capacitance loads the driven net as it would behind a quiet aggressor. Delay is from 50% at the driver pin to 50% at the sink, slew from 20% to 80% at the sink. pi3 is replayed the same way, one network per sink where the net has several. The lumped figure, 0.9 R C, is compared with the time from 10% at the driver pin to 90% at the sink in a replay of the unreduced network behind a 1 ps ramp, since it estimates a step response. The awe poles and residues of each sink, fitted with the loads on, give the sink's response to the same 40 ps ramp in closed form, and its delay and slew are compared with the unreduced replay. Only the awe network is gated, within 5% of the unreduced replay for every delay and slew.

The awe check passes. Its worst figure is the delay at r1:A of long_m1 (long_m1 driven from d1:X, rise), +1.31% against the unreduced network.

## Elements

| file | net | model | R before | C before | R after | C after | removed |
|---|---|---|---|---|---|---|---|
| bus2 | bus2 | awe | 25 | 23 | 4 | 5 | 81.2% |
| bus2 | bus2 | pi3 | 25 | 23 | 12 | 16 | 41.7% |
| bus2 | bus2 | lumped | 25 | 23 | 0 | 1 | 97.9% |
| carry | carry | awe | 23 | 22 | 3 | 4 | 84.4% |
| carry | carry | pi3 | 23 | 22 | 3 | 4 | 84.4% |
| carry | carry | lumped | 23 | 22 | 0 | 1 | 97.8% |
| chain | chain1 | awe | 24 | 23 | 3 | 4 | 85.1% |
| chain | chain2 | awe | 19 | 18 | 4 | 5 | 75.7% |
| chain | chain3 | awe | 64 | 63 | 4 | 5 | 92.9% |
| chain | chain4 | awe | 34 | 33 | 4 | 5 | 86.6% |
| chain | chain5 | awe | 49 | 46 | 4 | 5 | 90.5% |
| chain | chain1 | pi3 | 24 | 23 | 3 | 4 | 85.1% |
| chain | chain2 | pi3 | 19 | 18 | 3 | 4 | 81.1% |
| chain | chain3 | pi3 | 64 | 63 | 3 | 4 | 94.5% |
| chain | chain4 | pi3 | 34 | 33 | 3 | 4 | 89.6% |
| chain | chain5 | pi3 | 49 | 46 | 9 | 12 | 77.9% |
| chain | chain1 | lumped | 24 | 23 | 0 | 1 | 97.9% |
| chain | chain2 | lumped | 19 | 18 | 0 | 1 | 97.3% |
| chain | chain3 | lumped | 64 | 63 | 0 | 1 | 99.2% |
| chain | chain4 | lumped | 34 | 33 | 0 | 1 | 98.5% |
| chain | chain5 | lumped | 49 | 46 | 0 | 1 | 98.9% |
| coupled | victim | awe | 63 | 126 | 4 | 18 | 88.4% |
| coupled | aggressor | awe | 65 | 128 | 4 | 18 | 88.6% |
| coupled | victim | pi3 | 63 | 126 | 3 | 8 | 94.2% |
| coupled | aggressor | pi3 | 65 | 128 | 3 | 8 | 94.3% |
| coupled | victim | lumped | 63 | 126 | 0 | 2 | 98.9% |
| coupled | aggressor | lumped | 65 | 128 | 0 | 2 | 99.0% |
| fanout | fanout | awe | 19 | 15 | 7 | 7 | 58.8% |
| fanout | fanout | pi3 | 19 | 15 | 12 | 16 | 17.6% |
| fanout | fanout | lumped | 19 | 15 | 0 | 1 | 97.1% |
| long_m1 | long_m1 | awe | 248 | 245 | 9 | 10 | 96.1% |
| long_m1 | long_m1 | pi3 | 248 | 245 | 9 | 12 | 95.7% |
| long_m1 | long_m1 | lumped | 248 | 245 | 0 | 1 | 99.8% |
| long_m2 | long_m2 | awe | 287 | 285 | 11 | 11 | 96.2% |
| long_m2 | long_m2 | pi3 | 287 | 285 | 6 | 8 | 97.6% |
| long_m2 | long_m2 | lumped | 287 | 285 | 0 | 1 | 99.8% |
| straight_m1 | straight_m1 | awe | 43 | 42 | 3 | 4 | 91.8% |
| straight_m1 | straight_m1 | pi3 | 43 | 42 | 3 | 4 | 91.8% |
| straight_m1 | straight_m1 | lumped | 43 | 42 | 0 | 1 | 98.8% |
| straight_m2 | straight_m2 | awe | 153 | 152 | 5 | 6 | 96.4% |
| straight_m2 | straight_m2 | pi3 | 153 | 152 | 3 | 4 | 97.7% |
| straight_m2 | straight_m2 | lumped | 153 | 152 | 0 | 1 | 99.7% |
| tree3 | tree3 | awe | 45 | 42 | 5 | 5 | 88.5% |
| tree3 | tree3 | pi3 | 45 | 42 | 9 | 12 | 75.9% |
| tree3 | tree3 | lumped | 45 | 42 | 0 | 1 | 98.9% |

pi3 counts three resistors and four capacitors for each driver and sink, and four more capacitors for each where the net is coupled. lumped keeps one capacitor and each coupling, and writes no network.

## Sinks

| file | net | driver | edge | sink | load (fF) | delay (ps) | slew (ps) | awe delay | awe slew | pi3 delay | pi3 slew | lumped 10-90 | Pade order | Pade delay | Pade slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bus2 | bus2 | d1:Z | rise | d2:Z | 9.39 | 0.169 | 40.000 | +0.00% | +0.00% | -34.96% | -0.00% | -83.10% | 2 | +0.00% | -0.00% |
| bus2 | bus2 | d1:Z | rise | r1:A | 2.45 | 2.423 | 40.001 | +0.00% | +0.00% | +32.68% | +0.02% | -0.27% | 2 | -0.00% | +0.00% |
| bus2 | bus2 | d1:Z | fall | d2:Z | 9.39 | 0.169 | 40.000 | +0.00% | +0.00% | -34.96% | -0.00% | -83.10% | 2 | -0.00% | -0.00% |
| bus2 | bus2 | d1:Z | fall | r1:A | 2.45 | 2.423 | 40.001 | +0.00% | +0.00% | +32.67% | +0.02% | -0.27% | 2 | -0.00% | +0.00% |
| bus2 | bus2 | d2:Z | rise | d1:Z | 9.39 | 0.051 | 40.000 | +0.00% | +0.00% | +116.20% | +0.00% | -81.99% | 1 | -0.00% | -0.00% |
| bus2 | bus2 | d2:Z | rise | r1:A | 2.45 | 2.254 | 40.001 | +0.00% | +0.00% | +38.54% | +0.01% | +2.61% | 2 | -0.00% | +0.00% |
| bus2 | bus2 | d2:Z | fall | d1:Z | 9.39 | 0.051 | 40.000 | +0.00% | +0.00% | +116.20% | +0.00% | -81.99% | 1 | -0.00% | -0.00% |
| bus2 | bus2 | d2:Z | fall | r1:A | 2.45 | 2.254 | 40.001 | +0.00% | +0.00% | +38.54% | +0.01% | +2.61% | 2 | -0.00% | +0.00% |
| carry | carry | d1:COUT | rise | r1:A | 2.45 | 2.190 | 40.000 | +0.00% | +0.00% | +0.17% | +0.00% | -28.36% | 2 | -0.00% | +0.00% |
| carry | carry | d1:COUT | fall | r1:A | 2.45 | 2.190 | 40.000 | +0.00% | +0.00% | +0.17% | +0.00% | -28.37% | 2 | +0.00% | +0.00% |
| chain | chain1 | c1:X | rise | c2:A | 2.45 | 2.063 | 40.000 | +0.00% | +0.00% | +0.06% | +0.00% | -29.79% | 2 | -0.00% | +0.00% |
| chain | chain1 | c1:X | fall | c2:A | 2.45 | 2.063 | 40.000 | +0.00% | +0.00% | +0.06% | +0.00% | -29.79% | 2 | -0.00% | +0.00% |
| chain | chain2 | c2:Y | rise | c3:B | 2.44 | 1.322 | 40.000 | +0.00% | +0.00% | -0.09% | +0.00% | -34.63% | 2 | +0.00% | -0.00% |
| chain | chain2 | c2:Y | fall | c3:B | 2.42 | 1.319 | 40.000 | +0.00% | +0.00% | -0.09% | +0.00% | -34.59% | 2 | +0.00% | -0.00% |
| chain | chain3 | c3:Y | rise | c4:C | 2.52 | 14.764 | 41.705 | -0.09% | +0.12% | -0.24% | +0.25% | -17.88% | 2 | -0.00% | +0.04% |
| chain | chain3 | c3:Y | fall | c4:C | 2.52 | 14.765 | 41.706 | -0.09% | +0.12% | -0.24% | +0.25% | -17.88% | 2 | -0.00% | +0.04% |
| chain | chain4 | c4:Y | rise | c5:A | 7.34 | 5.918 | 40.126 | -0.00% | +0.01% | -0.05% | +0.02% | -30.56% | 2 | -0.00% | +0.02% |
| chain | chain4 | c4:Y | fall | c5:A | 7.34 | 5.917 | 40.126 | -0.00% | +0.01% | -0.05% | +0.02% | -30.56% | 2 | -0.00% | +0.02% |
| chain | chain5 | c5:X | rise | c6:A1 | 4.74 | 9.514 | 40.553 | -0.01% | +0.03% | +0.88% | +0.15% | -21.33% | 2 | -0.04% | +0.07% |
| chain | chain5 | c5:X | rise | r1:B | 2.44 | 4.610 | 40.440 | -0.01% | -0.00% | -39.90% | -1.08% | -64.99% | 2 | -0.05% | +0.04% |
| chain | chain5 | c5:X | rise | r2:A | 2.45 | 7.903 | 40.542 | -0.01% | +0.02% | -26.97% | -1.06% | -46.17% | 1 | -0.07% | +0.10% |
| chain | chain5 | c5:X | fall | c6:A1 | 4.74 | 9.512 | 40.552 | -0.01% | +0.03% | +0.87% | +0.15% | -21.35% | 2 | -0.04% | +0.07% |
| chain | chain5 | c5:X | fall | r1:B | 2.42 | 4.608 | 40.440 | -0.01% | -0.00% | -39.92% | -1.08% | -64.99% | 2 | -0.05% | +0.04% |
| chain | chain5 | c5:X | fall | r2:A | 2.45 | 7.901 | 40.542 | -0.01% | +0.02% | -26.98% | -1.06% | -46.18% | 1 | -0.07% | +0.10% |
| coupled | victim | d1:Y | rise | r1:A | 2.50 | 23.007 | 52.795 | -0.14% | +0.54% | -0.85% | +0.71% | -29.04% | 2 | +0.36% | +1.31% |
| coupled | victim | d1:Y | fall | r1:A | 2.50 | 23.007 | 52.795 | -0.14% | +0.54% | -0.85% | +0.71% | -29.04% | 2 | +0.36% | +1.31% |
| coupled | aggressor | d2:X | rise | r2:A | 2.45 | 23.048 | 52.796 | -0.11% | +0.47% | -1.03% | +0.71% | -29.06% | 2 | +0.42% | +1.29% |
| coupled | aggressor | d2:X | fall | r2:A | 2.45 | 23.049 | 52.796 | -0.11% | +0.47% | -1.03% | +0.71% | -29.06% | 2 | +0.42% | +1.29% |
| fanout | fanout | d1:Y | rise | r1:A | 7.34 | 0.185 | 40.000 | +0.00% | +0.00% | +38.02% | +0.00% | -63.37% | 2 | -0.00% | -0.00% |
| fanout | fanout | d1:Y | rise | r2:A | 7.34 | 0.018 | 40.000 | +0.00% | +0.00% | -14.50% | +0.00% | -97.31% | 2 | +0.00% | -0.00% |
| fanout | fanout | d1:Y | rise | r3:A | 7.34 | 0.211 | 40.000 | +0.00% | +0.00% | +20.42% | +0.00% | -64.81% | 1 | -0.00% | -0.00% |
| fanout | fanout | d1:Y | rise | r4:A | 7.34 | 0.238 | 40.000 | +0.00% | +0.00% | +34.79% | +0.00% | -57.06% | 2 | +0.00% | -0.00% |
| fanout | fanout | d1:Y | fall | r1:A | 7.34 | 0.184 | 40.000 | +0.00% | +0.00% | +38.02% | +0.00% | -63.39% | 2 | -0.00% | -0.00% |
| fanout | fanout | d1:Y | fall | r2:A | 7.34 | 0.018 | 40.000 | +0.00% | +0.00% | -14.50% | +0.00% | -97.31% | 2 | +0.00% | -0.00% |
| fanout | fanout | d1:Y | fall | r3:A | 7.34 | 0.211 | 40.000 | +0.00% | +0.00% | +20.42% | +0.00% | -64.81% | 1 | +0.00% | -0.00% |
| fanout | fanout | d1:Y | fall | r4:A | 7.34 | 0.238 | 40.000 | +0.00% | +0.00% | +34.79% | +0.00% | -57.07% | 2 | -0.00% | -0.00% |
| long_m1 | long_m1 | d1:X | rise | r1:A | 2.45 | 6.128 | 43.718 | +1.31% | -0.14% | +72.63% | -6.70% | -27.51% | 2 | +2.82% | -1.83% |
| long_m1 | long_m1 | d1:X | rise | r2:A | 7.34 | 141.229 | 288.850 | -0.16% | +0.25% | -20.20% | -40.03% | -47.14% | 1 | +3.71% | +0.80% |
| long_m1 | long_m1 | d1:X | rise | r3:A | 2.50 | 201.985 | 301.165 | -0.03% | +0.39% | +0.38% | +3.60% | -13.11% | 2 | +0.06% | +0.95% |
| long_m1 | long_m1 | d1:X | fall | r1:A | 2.45 | 6.128 | 43.718 | +1.31% | -0.14% | +72.63% | -6.70% | -27.51% | 2 | +2.82% | -1.83% |
| long_m1 | long_m1 | d1:X | fall | r2:A | 7.34 | 141.228 | 288.849 | -0.16% | +0.25% | -20.20% | -40.03% | -47.14% | 1 | +3.71% | +0.80% |
| long_m1 | long_m1 | d1:X | fall | r3:A | 2.50 | 201.984 | 301.164 | -0.03% | +0.39% | +0.38% | +3.60% | -13.11% | 2 | +0.06% | +0.95% |
| long_m2 | long_m2 | d1:X | rise | r1:A | 2.50 | 2.936 | 41.765 | +1.18% | -0.06% | +103.66% | -3.92% | +65.38% | 2 | +4.19% | -1.16% |
| long_m2 | long_m2 | d1:X | rise | r2:C | 2.52 | 225.702 | 336.217 | -0.03% | +0.32% | +0.74% | +4.10% | -12.76% | 2 | +0.08% | +0.89% |
| long_m2 | long_m2 | d1:X | fall | r1:A | 2.50 | 2.936 | 41.765 | +1.18% | -0.06% | +103.66% | -3.92% | +65.38% | 2 | +4.19% | -1.16% |
| long_m2 | long_m2 | d1:X | fall | r2:C | 2.52 | 225.705 | 336.222 | -0.03% | +0.32% | +0.74% | +4.10% | -12.76% | 2 | +0.08% | +0.89% |
| straight_m1 | straight_m1 | d1:X | rise | r1:A | 2.45 | 7.878 | 40.312 | -0.02% | +0.05% | -0.11% | +0.06% | -19.76% | 2 | -0.02% | +0.05% |
| straight_m1 | straight_m1 | d1:X | fall | r1:A | 2.45 | 7.879 | 40.312 | -0.02% | +0.05% | -0.11% | +0.06% | -19.76% | 2 | -0.02% | +0.05% |
| straight_m2 | straight_m2 | d1:X | rise | r1:A | 2.50 | 68.928 | 102.991 | -0.19% | +1.16% | -0.46% | +2.76% | -14.60% | 2 | -0.22% | +1.30% |
| straight_m2 | straight_m2 | d1:X | fall | r1:A | 2.50 | 68.928 | 102.992 | -0.19% | +1.16% | -0.46% | +2.76% | -14.60% | 2 | -0.22% | +1.30% |
| tree3 | tree3 | d1:X | rise | r1:A | 2.50 | 3.613 | 40.189 | -0.02% | +0.02% | -25.08% | -0.46% | -56.14% | 2 | -0.02% | +0.02% |
| tree3 | tree3 | d1:X | rise | r2:A | 2.50 | 6.023 | 40.230 | -0.02% | +0.04% | -17.45% | -0.42% | -39.64% | 1 | -0.02% | +0.06% |
| tree3 | tree3 | d1:X | rise | r3:A | 7.34 | 7.154 | 40.235 | -0.02% | +0.05% | +1.78% | +0.10% | -26.46% | 2 | -0.02% | +0.05% |
| tree3 | tree3 | d1:X | fall | r1:A | 2.50 | 3.613 | 40.189 | -0.02% | +0.02% | -25.08% | -0.46% | -56.14% | 2 | -0.02% | +0.02% |
| tree3 | tree3 | d1:X | fall | r2:A | 2.50 | 6.023 | 40.230 | -0.02% | +0.04% | -17.45% | -0.42% | -39.64% | 1 | -0.02% | +0.06% |
| tree3 | tree3 | d1:X | fall | r3:A | 7.34 | 7.154 | 40.235 | -0.02% | +0.05% | +1.78% | +0.10% | -26.45% | 2 | -0.02% | +0.05% |

Errors are against the unreduced network's replay. Every value is in `build/check/reduce-typical.csv`.
