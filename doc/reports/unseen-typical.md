# Unseen points, typical corner

Run: `bin/jadel check -against spice -points unseen -corner typical -cells {buf_8 nor3_1}`, on 2026-12-19, reading `build/lib/typical/sky130_fd_sc_hd__buf_8.lib`, `build/lib/typical/left_out/sky130_fd_sc_hd__nor3_1.lib`.

Each arc has a fixed list of off-grid (slew, load) points in `grids/typical.tcl`, halfway along the first, middle and last interval of each axis, every slew with every load. The check simulates them in row decks of their own and looks the written tables up at the same points, as OpenSTA does: bilinear inside the grid and linear beyond it, at the load plus the output pin's own Liberty capacitance. A value passes within 5% of the simulated one or 2 ps, whichever is larger.

The check passes. Its worst value is buf_8 A->X cell_rise at 3.98945 ns, 0.0014104 pF: -4.512 ps (-4.59%) against 4.914 ps allowed, 0.92 times the allowance.

| cell | Liberty | arc | type | when | table | slew (ns) | load (pF) | ngspice (ns) | Liberty (ns) | error (ps) | error | of allowance |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | library | A->X | combinational | always | cell_fall | 0.299463 | 0.0788608 | 0.2654 | 0.2632 | -2.19 | -0.83% | 0.17 |
| buf_8 | library | A->X | combinational | always | cell_rise | 3.98945 | 0.0014104 | 0.0983 | 0.0938 | -4.51 | -4.59% | 0.92 |
| buf_8 | library | A->X | combinational | always | fall_transition | 3.98945 | 0.0788608 | 0.1381 | 0.1362 | -1.85 | -1.34% | 0.27 |
| buf_8 | library | A->X | combinational | always | rise_transition | 3.98945 | 0.0014104 | 0.0780 | 0.0774 | -0.56 | -0.72% | 0.14 |
| nor3_1 | left out | A->Y | combinational | `!B&!C` | cell_fall | 1.24399 | 0.0381244 | 0.4918 | 0.4800 | -11.82 | -2.40% | 0.48 |
| nor3_1 | left out | A->Y | combinational | `!B&!C` | cell_rise | 1.24399 | 0.00373142 | 0.5701 | 0.5670 | -3.13 | -0.55% | 0.11 |
| nor3_1 | left out | A->Y | combinational | `!B&!C` | fall_transition | 1.24399 | 0.0381244 | 0.4063 | 0.4000 | -6.35 | -1.56% | 0.31 |
| nor3_1 | left out | A->Y | combinational | `!B&!C` | rise_transition | 1.24399 | 0.0381244 | 1.3311 | 1.3382 | 7.14 | 0.54% | 0.11 |
| nor3_1 | left out | B->Y | combinational | `!A&!C` | cell_fall | 1.24399 | 0.0381244 | 0.4833 | 0.4711 | -12.19 | -2.52% | 0.50 |
| nor3_1 | left out | B->Y | combinational | `!A&!C` | cell_rise | 1.24399 | 0.00373142 | 0.6050 | 0.6005 | -4.45 | -0.74% | 0.15 |
| nor3_1 | left out | B->Y | combinational | `!A&!C` | fall_transition | 1.24399 | 0.0381244 | 0.4041 | 0.3978 | -6.36 | -1.57% | 0.31 |
| nor3_1 | left out | B->Y | combinational | `!A&!C` | rise_transition | 1.24399 | 0.0381244 | 1.3309 | 1.3412 | 10.36 | 0.78% | 0.16 |
| nor3_1 | left out | C->Y | combinational | `!A&!B` | cell_fall | 1.24399 | 0.0381244 | 0.4713 | 0.4585 | -12.77 | -2.71% | 0.54 |
| nor3_1 | left out | C->Y | combinational | `!A&!B` | cell_rise | 1.24399 | 0.00373142 | 0.5965 | 0.5913 | -5.18 | -0.87% | 0.17 |
| nor3_1 | left out | C->Y | combinational | `!A&!B` | fall_transition | 1.24399 | 0.0381244 | 0.4036 | 0.3973 | -6.26 | -1.55% | 0.31 |
| nor3_1 | left out | C->Y | combinational | `!A&!B` | rise_transition | 1.24399 | 0.0381244 | 1.3315 | 1.3473 | 15.85 | 1.19% | 0.24 |

Each row is the worst of the arc's unseen values in that table. Every value is in `build/check/unseen-typical.csv`.
