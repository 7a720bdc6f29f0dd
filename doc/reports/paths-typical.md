# Whole timed paths, typical corner

Run: `bin/jadel paths -corner typical`, on 2026-12-20. Every value is in `build/check/paths-typical.csv`.

Each path of `tests/cases/paths.tcl` runs from a primary input to a primary output of a mapped design or of the drawn chain, at one input edge of the header's driver waveform at 0.1 ns. The reference is one ngspice deck of the whole path: every path cell from its characterised netlist with its side inputs tied to the state of the timing group OpenSTA took, every other pin on a path net loaded by a copy of its cell, each output port by an inv_1, and the drawn nets as their unreduced SPEF. OpenSTA times the path with our Liberty and the SPEF, with every side input of a path cell set to that state by `set_case_analysis` and its arc disabled. jadel chains its awe stages, each stage after the first driven by the driver waveform at the slew that encloses the area of the waveform the stage before gave it, up to the stage's own output crossing. Both are gated at 10.0% of the ngspice delay.

The gate passes on 18 paths. OpenSTA's worst error is -2.94% (chain_fall_1) and the chained stages' -3.29% (adder4_rise_1).

## Delays

Delays in ps from the input's 50% crossing to the output's. A path marked *unreachable* holds a side state that no vector of the design's other inputs gives both before and after the input edge, since the side input reconverges from the path input. It is replayed as OpenSTA assumes it.

| path | edge | cells | ngspice | OpenSTA | error | stages | error | side state |
|---|---|---|---|---|---|---|---|---|
| adder4_rise_1 | b[0] rise to sum[3] fall | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 inv_1 | 839.7 | 827.7 | -1.43% | 812.1 | -3.29% | *unreachable* |
| adder4_rise_2 | a[0] rise to sum[3] fall | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 inv_1 | 838.1 | 827.1 | -1.31% | 811.2 | -3.21% | *unreachable* |
| adder4_rise_3 | b[0] rise to carry_out fall | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 | 785.6 | 775.0 | -1.35% | 760.2 | -3.23% | *unreachable* |
| adder4_fall_1 | b[0] fall to sum[3] rise | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 inv_1 | 855.7 | 843.0 | -1.49% | 829.3 | -3.08% | *unreachable* |
| adder4_fall_2 | a[0] fall to sum[3] rise | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 inv_1 | 846.3 | 832.7 | -1.61% | 818.7 | -3.26% | *unreachable* |
| adder4_fall_3 | b[0] fall to carry_out rise | nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 nand2_1 | 804.8 | 789.8 | -1.86% | 781.0 | -2.96% | *unreachable* |
| chain_rise_1 | c1_A1_N rise to c6_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 mux2i_2 | 2313.7 | 2252.2 | -2.66% | 2316.0 | +0.10% | reachable |
| chain_rise_2 | c1_A2_N rise to c6_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 mux2i_2 | 2309.6 | 2248.0 | -2.67% | 2311.8 | +0.10% | reachable |
| chain_rise_3 | c1_A1_N rise to r1_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 nand2_1 | 2298.2 | 2240.2 | -2.53% | 2301.3 | +0.13% | reachable |
| chain_fall_1 | c1_B1 fall to c6_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 mux2i_2 | 2311.7 | 2243.7 | -2.94% | 2307.6 | -0.18% | reachable |
| chain_fall_2 | c1_B1 fall to r1_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 nand2_1 | 2296.2 | 2231.8 | -2.81% | 2292.8 | -0.15% | reachable |
| chain_fall_3 | c1_B1 fall to r2_Y fall | a2bb2o_1 inv_1 nand2_1 nor3_1 buf_8 inv_1 | 2283.7 | 2219.6 | -2.81% | 2279.6 | -0.18% | reachable |
| compare8_rise_1 | a[3] rise to chosen[0] fall | inv_1 nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1190.3 | 1208.8 | +1.55% | 1171.3 | -1.59% | *unreachable* |
| compare8_rise_2 | a[3] rise to chosen[1] fall | inv_1 nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1190.3 | 1208.8 | +1.55% | 1171.3 | -1.59% | *unreachable* |
| compare8_rise_3 | a[3] rise to chosen[2] fall | inv_1 nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1190.3 | 1208.8 | +1.55% | 1171.3 | -1.59% | *unreachable* |
| compare8_fall_1 | b[3] fall to chosen[0] fall | nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1182.3 | 1201.1 | +1.59% | 1167.2 | -1.28% | *unreachable* |
| compare8_fall_2 | b[3] fall to chosen[1] fall | nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1182.3 | 1201.1 | +1.59% | 1167.2 | -1.28% | *unreachable* |
| compare8_fall_3 | b[3] fall to chosen[2] fall | nand2_1 inv_1 nor3_1 nand2_1 nor3_1 nand2_1 nand2_1 inv_1 nand2_1 nand2_1 nand2_1 nand2_1 | 1182.3 | 1201.1 | +1.59% | 1167.2 | -1.28% | *unreachable* |

## Output slews

Slews in ps at the path output, not gated. OpenSTA's slew without the case analysis is given beside it, marked where it differs, because OpenSTA then carries the worst slew over every input of a path cell.

| path | ngspice | OpenSTA | OpenSTA without case analysis | stages |
|---|---|---|---|---|
| adder4_rise_1 | 23.4 | 20.6 | 21.7 (from another input) | 20.4 |
| adder4_rise_2 | 23.4 | 20.6 | 21.7 (from another input) | 20.4 |
| adder4_rise_3 | 40.1 | 35.6 | 36.9 (from another input) | 35.6 |
| adder4_fall_1 | 41.7 | 36.3 | 36.4 (from another input) | 36.2 |
| adder4_fall_2 | 41.7 | 36.3 | 36.4 (from another input) | 36.2 |
| adder4_fall_3 | 51.7 | 41.8 | 48.5 (from another input) | 42.9 |
| chain_rise_1 | 47.6 | 48.8 | 52.8 (from another input) | 44.2 |
| chain_rise_2 | 47.6 | 48.8 | 52.8 (from another input) | 44.2 |
| chain_rise_3 | 38.5 | 36.7 | 42.4 (from another input) | 35.8 |
| chain_fall_1 | 47.6 | 48.8 | 52.8 (from another input) | 44.2 |
| chain_fall_2 | 38.5 | 36.7 | 42.4 (from another input) | 35.8 |
| chain_fall_3 | 32.4 | 30.6 | 30.6 | 29.9 |
| compare8_rise_1 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
| compare8_rise_2 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
| compare8_rise_3 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
| compare8_fall_1 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
| compare8_fall_2 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
| compare8_fall_3 | 34.8 | 33.1 | 35.0 (from another input) | 31.8 |
