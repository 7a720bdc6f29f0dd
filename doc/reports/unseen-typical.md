# Unseen points, typical corner

Run: `bin/jadel check -against spice -points unseen -corner typical -cells {a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1}`, on 2026-12-20, reading `build/lib/typical/sky130_fd_sc_hd__a2bb2o_1.lib`, `build/lib/typical/sky130_fd_sc_hd__buf_8.lib`, `build/lib/typical/left_out/sky130_fd_sc_hd__ebufn_4.lib`, `build/lib/typical/sky130_fd_sc_hd__fa_1.lib`, `build/lib/typical/sky130_fd_sc_hd__inv_1.lib`, `build/lib/typical/sky130_fd_sc_hd__mux2i_2.lib`, `build/lib/typical/sky130_fd_sc_hd__nand2_1.lib`, `build/lib/typical/sky130_fd_sc_hd__nor3_1.lib`.

Each arc has a fixed list of off-grid (slew, load) points in `grids/typical.tcl`, halfway along the first, middle and last interval of each axis, every slew with every load. The check simulates them in row decks of their own and looks the written tables up at the same points, as OpenSTA does: bilinear inside the grid and linear beyond it, at the load plus the output pin's own Liberty capacitance. A value passes within 5% of the simulated one or 2 ps, whichever is larger.

The check passes. Its worst value is buf_8 A->X cell_rise at 3.98945 ns, 0.0014104 pF: -4.575 ps (-3.50%) against 6.529 ps allowed, 0.70 times the allowance.

| cell | Liberty | arc | type | when | table | slew (ns) | load (pF) | ngspice (ns) | Liberty (ns) | error (ps) | error | of allowance |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&!B2` | cell_fall | 0.202392 | 0.00615391 | 0.2774 | 0.2741 | -3.21 | -1.16% | 0.23 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&!B2` | cell_rise | 1.24399 | 0.000902735 | 0.5811 | 0.5790 | -2.09 | -0.36% | 0.07 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&!B2` | fall_transition | 1.24399 | 0.00615391 | 0.0608 | 0.0603 | -0.48 | -0.78% | 0.16 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&!B2` | rise_transition | 1.24399 | 0.00615391 | 0.0733 | 0.0738 | 0.45 | 0.62% | 0.12 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&B2` | cell_fall | 0.202392 | 0.00615391 | 0.3588 | 0.3554 | -3.36 | -0.94% | 0.19 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&B2` | cell_rise | 1.24399 | 0.00615391 | 0.6263 | 0.6240 | -2.36 | -0.38% | 0.08 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&B2` | fall_transition | 1.24399 | 0.00615391 | 0.0730 | 0.0724 | -0.66 | -0.91% | 0.18 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&!B1&B2` | rise_transition | 1.24399 | 0.00615391 | 0.0748 | 0.0754 | 0.53 | 0.71% | 0.14 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&B1&!B2` | cell_fall | 0.202392 | 0.00615391 | 0.3241 | 0.3208 | -3.34 | -1.03% | 0.21 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&B1&!B2` | cell_rise | 1.24399 | 0.000902735 | 0.5812 | 0.5791 | -2.09 | -0.36% | 0.07 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&B1&!B2` | fall_transition | 0.0165253 | 0.00615391 | 0.0714 | 0.0707 | -0.66 | -0.93% | 0.19 |
| a2bb2o_1 | library | A1_N->X | combinational | `!A2_N&B1&!B2` | rise_transition | 0.202392 | 0.00615391 | 0.0722 | 0.0725 | 0.33 | 0.46% | 0.09 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&!B2` | cell_fall | 0.202392 | 0.00615391 | 0.2692 | 0.2661 | -3.07 | -1.14% | 0.23 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&!B2` | cell_rise | 1.24399 | 0.000902735 | 0.6018 | 0.5993 | -2.58 | -0.43% | 0.09 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&!B2` | fall_transition | 0.0165253 | 0.00615391 | 0.0606 | 0.0601 | -0.45 | -0.75% | 0.15 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&!B2` | rise_transition | 1.24399 | 0.00615391 | 0.0739 | 0.0743 | 0.37 | 0.51% | 0.10 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&B2` | cell_fall | 0.202392 | 0.00615391 | 0.3515 | 0.3483 | -3.18 | -0.91% | 0.18 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&B2` | cell_rise | 1.24399 | 0.00615391 | 0.6477 | 0.6448 | -2.89 | -0.45% | 0.09 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&B2` | fall_transition | 0.202392 | 0.00615391 | 0.0730 | 0.0724 | -0.62 | -0.85% | 0.17 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&!B1&B2` | rise_transition | 1.24399 | 0.00615391 | 0.0753 | 0.0758 | 0.51 | 0.68% | 0.14 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&B1&!B2` | cell_fall | 0.202392 | 0.00615391 | 0.3167 | 0.3135 | -3.13 | -0.99% | 0.20 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&B1&!B2` | cell_rise | 1.24399 | 0.000902735 | 0.6021 | 0.5995 | -2.58 | -0.43% | 0.09 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&B1&!B2` | fall_transition | 0.202392 | 0.00615391 | 0.0714 | 0.0707 | -0.65 | -0.92% | 0.18 |
| a2bb2o_1 | library | A2_N->X | combinational | `!A1_N&B1&!B2` | rise_transition | 1.24399 | 0.00615391 | 0.0739 | 0.0743 | 0.38 | 0.51% | 0.10 |
| a2bb2o_1 | library | B1->X | combinational | `!A1_N&A2_N&B2` | cell_fall | 0.0165253 | 0.00615391 | 0.2993 | 0.2969 | -2.43 | -0.81% | 0.16 |
| a2bb2o_1 | library | B1->X | combinational | `!A1_N&A2_N&B2` | cell_rise | 0.202392 | 0.000902735 | 0.1506 | 0.1486 | -2.01 | -1.33% | 0.27 |
| a2bb2o_1 | library | B1->X | combinational | `!A1_N&A2_N&B2` | fall_transition | 1.24399 | 0.00615391 | 0.0871 | 0.0863 | -0.84 | -0.97% | 0.19 |
| a2bb2o_1 | library | B1->X | combinational | `!A1_N&A2_N&B2` | rise_transition | 1.24399 | 0.00615391 | 0.0882 | 0.0888 | 0.68 | 0.77% | 0.15 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&!A2_N&B2` | cell_fall | 0.0165253 | 0.00615391 | 0.2995 | 0.2970 | -2.43 | -0.81% | 0.16 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&!A2_N&B2` | cell_rise | 0.202392 | 0.000902735 | 0.1506 | 0.1486 | -2.01 | -1.33% | 0.27 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&!A2_N&B2` | fall_transition | 1.24399 | 0.00615391 | 0.0871 | 0.0863 | -0.84 | -0.97% | 0.19 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&!A2_N&B2` | rise_transition | 1.24399 | 0.00615391 | 0.0882 | 0.0888 | 0.68 | 0.78% | 0.16 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&A2_N&B2` | cell_fall | 0.0165253 | 0.00615391 | 0.2986 | 0.2962 | -2.42 | -0.81% | 0.16 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&A2_N&B2` | cell_rise | 0.202392 | 0.000902735 | 0.1506 | 0.1486 | -2.01 | -1.33% | 0.27 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&A2_N&B2` | fall_transition | 1.24399 | 0.00615391 | 0.0871 | 0.0863 | -0.85 | -0.97% | 0.19 |
| a2bb2o_1 | library | B1->X | combinational | `A1_N&A2_N&B2` | rise_transition | 1.24399 | 0.00615391 | 0.0881 | 0.0888 | 0.68 | 0.77% | 0.15 |
| a2bb2o_1 | library | B2->X | combinational | `!A1_N&A2_N&B1` | cell_fall | 0.0165253 | 0.00615391 | 0.2741 | 0.2717 | -2.44 | -0.89% | 0.18 |
| a2bb2o_1 | library | B2->X | combinational | `!A1_N&A2_N&B1` | cell_rise | 0.202392 | 0.000902735 | 0.1523 | 0.1494 | -2.83 | -1.86% | 0.37 |
| a2bb2o_1 | library | B2->X | combinational | `!A1_N&A2_N&B1` | fall_transition | 0.0165253 | 0.00615391 | 0.0714 | 0.0707 | -0.69 | -0.97% | 0.19 |
| a2bb2o_1 | library | B2->X | combinational | `!A1_N&A2_N&B1` | rise_transition | 1.24399 | 0.00615391 | 0.0901 | 0.0909 | 0.78 | 0.86% | 0.17 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&!A2_N&B1` | cell_fall | 0.0165253 | 0.00615391 | 0.2743 | 0.2718 | -2.45 | -0.89% | 0.18 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&!A2_N&B1` | cell_rise | 0.202392 | 0.000902735 | 0.1523 | 0.1494 | -2.83 | -1.86% | 0.37 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&!A2_N&B1` | fall_transition | 0.0165253 | 0.00615391 | 0.0714 | 0.0707 | -0.70 | -0.97% | 0.19 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&!A2_N&B1` | rise_transition | 1.24399 | 0.00615391 | 0.0901 | 0.0909 | 0.78 | 0.87% | 0.17 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&A2_N&B1` | cell_fall | 0.0165253 | 0.00615391 | 0.2735 | 0.2711 | -2.44 | -0.89% | 0.18 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&A2_N&B1` | cell_rise | 0.202392 | 0.000902735 | 0.1522 | 0.1494 | -2.83 | -1.86% | 0.37 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&A2_N&B1` | fall_transition | 1.24399 | 0.00615391 | 0.0881 | 0.0872 | -0.86 | -0.98% | 0.20 |
| a2bb2o_1 | library | B2->X | combinational | `A1_N&A2_N&B1` | rise_transition | 1.24399 | 0.00615391 | 0.0901 | 0.0909 | 0.78 | 0.86% | 0.17 |
| buf_8 | library | A->X | combinational | always | cell_fall | 0.299463 | 0.0788608 | 0.2659 | 0.2637 | -2.22 | -0.83% | 0.17 |
| buf_8 | library | A->X | combinational | always | cell_rise | 3.98945 | 0.0014104 | 0.1306 | 0.1260 | -4.58 | -3.50% | 0.70 |
| buf_8 | library | A->X | combinational | always | fall_transition | 3.98945 | 0.0788608 | 0.1427 | 0.1407 | -2.00 | -1.40% | 0.28 |
| buf_8 | library | A->X | combinational | always | rise_transition | 3.98945 | 0.0014104 | 0.0814 | 0.0809 | -0.48 | -0.59% | 0.12 |
| ebufn_4 | left out | A->Z | combinational | `!TE_B` | cell_fall | 1.24399 | 0.00714152 | 0.5358 | 0.5320 | -3.79 | -0.71% | 0.14 |
| ebufn_4 | left out | A->Z | combinational | `!TE_B` | cell_rise | 0.202392 | 0.00093923 | 0.1607 | 0.1579 | -2.77 | -1.72% | 0.34 |
| ebufn_4 | left out | A->Z | combinational | `!TE_B` | fall_transition | 0.202392 | 0.00093923 | 0.0287 | 0.0295 | 0.80 | 2.79% | 0.40 |
| ebufn_4 | left out | A->Z | combinational | `!TE_B` | rise_transition | 1.24399 | 0.00093923 | 0.0632 | 0.0627 | -0.43 | -0.68% | 0.14 |
| ebufn_4 | left out | TE_B->Z | three_state_disable | `!A` | cell_rise | 0.202392 | 0.00093923 | 0.1036 | 0.1018 | -1.84 | -1.77% | 0.35 |
| ebufn_4 | left out | TE_B->Z | three_state_disable | `A` | cell_fall | 0.202392 | 0.149714 | 0.0217 | 0.0221 | 0.45 | 2.07% | 0.22 |
| ebufn_4 | left out | TE_B->Z | three_state_enable | `!A` | cell_fall | 0.202392 | 0.00093923 | 0.1712 | 0.1685 | -2.67 | -1.56% | 0.31 |
| ebufn_4 | left out | TE_B->Z | three_state_enable | `!A` | fall_transition | 1.24399 | 0.00714152 | 0.0551 | 0.0546 | -0.53 | -0.95% | 0.19 |
| ebufn_4 | left out | TE_B->Z | three_state_enable | `A` | cell_rise | 1.24399 | 0.00714152 | 0.3653 | 0.3598 | -5.48 | -1.50% | 0.30 |
| ebufn_4 | left out | TE_B->Z | three_state_enable | `A` | rise_transition | 1.24399 | 0.149714 | 0.8987 | 0.9135 | 14.82 | 1.65% | 0.33 |
| fa_1 | library | A->COUT | combinational | `!B&CIN` | cell_fall | 0.0165253 | 0.00612152 | 0.4678 | 0.4654 | -2.42 | -0.52% | 0.10 |
| fa_1 | library | A->COUT | combinational | `!B&CIN` | cell_rise | 1.24399 | 0.00612152 | 0.3842 | 0.3801 | -4.08 | -1.06% | 0.21 |
| fa_1 | library | A->COUT | combinational | `!B&CIN` | fall_transition | 1.24399 | 0.00612152 | 0.1072 | 0.1060 | -1.25 | -1.17% | 0.23 |
| fa_1 | library | A->COUT | combinational | `!B&CIN` | rise_transition | 0.202392 | 0.00090147 | 0.0355 | 0.0361 | 0.60 | 1.68% | 0.30 |
| fa_1 | library | A->COUT | combinational | `B&!CIN` | cell_fall | 0.0165253 | 0.00612152 | 0.4649 | 0.4619 | -2.94 | -0.63% | 0.13 |
| fa_1 | library | A->COUT | combinational | `B&!CIN` | cell_rise | 1.24399 | 0.00612152 | 0.3860 | 0.3819 | -4.02 | -1.04% | 0.21 |
| fa_1 | library | A->COUT | combinational | `B&!CIN` | fall_transition | 0.0165253 | 0.00612152 | 0.0970 | 0.0960 | -1.03 | -1.06% | 0.21 |
| fa_1 | library | A->COUT | combinational | `B&!CIN` | rise_transition | 0.202392 | 0.00090147 | 0.0354 | 0.0360 | 0.58 | 1.63% | 0.29 |
| fa_1 | library | A->SUM | combinational | `!B&!CIN` | cell_fall | 0.0165253 | 0.00610525 | 0.5078 | 0.5043 | -3.46 | -0.68% | 0.14 |
| fa_1 | library | A->SUM | combinational | `!B&!CIN` | cell_rise | 0.202392 | 0.000900835 | 0.1634 | 0.1611 | -2.31 | -1.41% | 0.28 |
| fa_1 | library | A->SUM | combinational | `!B&!CIN` | fall_transition | 1.24399 | 0.00610525 | 0.1090 | 0.1080 | -1.01 | -0.93% | 0.19 |
| fa_1 | library | A->SUM | combinational | `!B&!CIN` | rise_transition | 1.24399 | 0.000900835 | 0.0516 | 0.0513 | -0.32 | -0.61% | 0.12 |
| fa_1 | library | A->SUM | combinational | `!B&CIN` | cell_fall | 1.24399 | 0.00610525 | 0.6338 | 0.6298 | -3.99 | -0.63% | 0.13 |
| fa_1 | library | A->SUM | combinational | `!B&CIN` | cell_rise | 1.24399 | 0.00610525 | 1.0209 | 1.0177 | -3.12 | -0.31% | 0.06 |
| fa_1 | library | A->SUM | combinational | `!B&CIN` | fall_transition | 1.24399 | 0.00610525 | 0.0791 | 0.0784 | -0.70 | -0.88% | 0.18 |
| fa_1 | library | A->SUM | combinational | `!B&CIN` | rise_transition | 1.24399 | 0.00610525 | 0.0846 | 0.0850 | 0.45 | 0.53% | 0.11 |
| fa_1 | library | A->SUM | combinational | `B&!CIN` | cell_fall | 1.24399 | 0.00610525 | 0.6074 | 0.6034 | -4.04 | -0.66% | 0.13 |
| fa_1 | library | A->SUM | combinational | `B&!CIN` | cell_rise | 1.24399 | 0.00610525 | 1.0119 | 1.0093 | -2.64 | -0.26% | 0.05 |
| fa_1 | library | A->SUM | combinational | `B&!CIN` | fall_transition | 0.0165253 | 0.00610525 | 0.0865 | 0.0852 | -1.32 | -1.52% | 0.30 |
| fa_1 | library | A->SUM | combinational | `B&!CIN` | rise_transition | 0.202392 | 0.00610525 | 0.0802 | 0.0806 | 0.40 | 0.49% | 0.10 |
| fa_1 | library | A->SUM | combinational | `B&CIN` | cell_fall | 0.0165253 | 0.00610525 | 0.3724 | 0.3694 | -3.01 | -0.81% | 0.16 |
| fa_1 | library | A->SUM | combinational | `B&CIN` | cell_rise | 1.24399 | 0.00610525 | 0.3388 | 0.3351 | -3.68 | -1.09% | 0.22 |
| fa_1 | library | A->SUM | combinational | `B&CIN` | fall_transition | 1.24399 | 0.00610525 | 0.0924 | 0.0916 | -0.82 | -0.88% | 0.18 |
| fa_1 | library | A->SUM | combinational | `B&CIN` | rise_transition | 1.24399 | 0.000900835 | 0.0528 | 0.0524 | -0.32 | -0.62% | 0.12 |
| fa_1 | library | B->COUT | combinational | `!A&CIN` | cell_fall | 1.24399 | 0.00612152 | 0.9321 | 0.9255 | -6.65 | -0.71% | 0.14 |
| fa_1 | library | B->COUT | combinational | `!A&CIN` | cell_rise | 0.202392 | 0.00090147 | 0.1836 | 0.1816 | -2.03 | -1.10% | 0.22 |
| fa_1 | library | B->COUT | combinational | `!A&CIN` | fall_transition | 0.202392 | 0.00612152 | 0.0966 | 0.0955 | -1.09 | -1.13% | 0.23 |
| fa_1 | library | B->COUT | combinational | `!A&CIN` | rise_transition | 0.202392 | 0.00612152 | 0.0827 | 0.0834 | 0.66 | 0.80% | 0.16 |
| fa_1 | library | B->COUT | combinational | `A&!CIN` | cell_fall | 0.0165253 | 0.00612152 | 0.3796 | 0.3762 | -3.35 | -0.88% | 0.18 |
| fa_1 | library | B->COUT | combinational | `A&!CIN` | cell_rise | 0.202392 | 0.00090147 | 0.1913 | 0.1889 | -2.39 | -1.25% | 0.25 |
| fa_1 | library | B->COUT | combinational | `A&!CIN` | fall_transition | 0.0165253 | 0.00612152 | 0.0985 | 0.0972 | -1.26 | -1.28% | 0.26 |
| fa_1 | library | B->COUT | combinational | `A&!CIN` | rise_transition | 0.202392 | 0.00090147 | 0.0354 | 0.0361 | 0.71 | 2.02% | 0.36 |
| fa_1 | library | B->SUM | combinational | `!A&!CIN` | cell_fall | 0.0165253 | 0.00610525 | 0.4850 | 0.4824 | -2.60 | -0.54% | 0.11 |
| fa_1 | library | B->SUM | combinational | `!A&!CIN` | cell_rise | 0.202392 | 0.000900835 | 0.1629 | 0.1609 | -2.01 | -1.23% | 0.25 |
| fa_1 | library | B->SUM | combinational | `!A&!CIN` | fall_transition | 1.24399 | 0.00610525 | 0.1095 | 0.1086 | -0.95 | -0.87% | 0.17 |
| fa_1 | library | B->SUM | combinational | `!A&!CIN` | rise_transition | 1.24399 | 0.000900835 | 0.0523 | 0.0521 | -0.22 | -0.43% | 0.09 |
| fa_1 | library | B->SUM | combinational | `!A&CIN` | cell_fall | 1.24399 | 0.00610525 | 0.6494 | 0.6457 | -3.75 | -0.58% | 0.12 |
| fa_1 | library | B->SUM | combinational | `!A&CIN` | cell_rise | 1.24399 | 0.00610525 | 1.0647 | 1.0597 | -5.04 | -0.47% | 0.09 |
| fa_1 | library | B->SUM | combinational | `!A&CIN` | fall_transition | 0.202392 | 0.00610525 | 0.0821 | 0.0815 | -0.68 | -0.83% | 0.17 |
| fa_1 | library | B->SUM | combinational | `!A&CIN` | rise_transition | 1.24399 | 0.00610525 | 0.0845 | 0.0851 | 0.60 | 0.72% | 0.14 |
| fa_1 | library | B->SUM | combinational | `A&!CIN` | cell_fall | 1.24399 | 0.00610525 | 0.6168 | 0.6126 | -4.22 | -0.68% | 0.14 |
| fa_1 | library | B->SUM | combinational | `A&!CIN` | cell_rise | 0.0165253 | 0.00610525 | 0.5198 | 0.5177 | -2.04 | -0.39% | 0.08 |
| fa_1 | library | B->SUM | combinational | `A&!CIN` | fall_transition | 0.202392 | 0.00610525 | 0.0854 | 0.0842 | -1.15 | -1.35% | 0.27 |
| fa_1 | library | B->SUM | combinational | `A&!CIN` | rise_transition | 1.24399 | 0.00610525 | 0.0811 | 0.0815 | 0.45 | 0.56% | 0.11 |
| fa_1 | library | B->SUM | combinational | `A&CIN` | cell_fall | 0.0165253 | 0.00610525 | 0.3328 | 0.3298 | -2.98 | -0.90% | 0.18 |
| fa_1 | library | B->SUM | combinational | `A&CIN` | cell_rise | 1.24399 | 0.00610525 | 0.3604 | 0.3566 | -3.88 | -1.08% | 0.22 |
| fa_1 | library | B->SUM | combinational | `A&CIN` | fall_transition | 1.24399 | 0.00610525 | 0.0924 | 0.0915 | -0.90 | -0.97% | 0.19 |
| fa_1 | library | B->SUM | combinational | `A&CIN` | rise_transition | 0.202392 | 0.00610525 | 0.0816 | 0.0821 | 0.51 | 0.62% | 0.12 |
| fa_1 | library | CIN->COUT | combinational | `!A&B` | cell_fall | 1.24399 | 0.00612152 | 0.9139 | 0.9073 | -6.58 | -0.72% | 0.14 |
| fa_1 | library | CIN->COUT | combinational | `!A&B` | cell_rise | 0.202392 | 0.00090147 | 0.1875 | 0.1848 | -2.70 | -1.44% | 0.29 |
| fa_1 | library | CIN->COUT | combinational | `!A&B` | fall_transition | 1.24399 | 0.00612152 | 0.1106 | 0.1094 | -1.27 | -1.15% | 0.23 |
| fa_1 | library | CIN->COUT | combinational | `!A&B` | rise_transition | 0.202392 | 0.00090147 | 0.0392 | 0.0398 | 0.61 | 1.56% | 0.31 |
| fa_1 | library | CIN->COUT | combinational | `A&!B` | cell_fall | 1.24399 | 0.00612152 | 0.8664 | 0.8602 | -6.26 | -0.72% | 0.14 |
| fa_1 | library | CIN->COUT | combinational | `A&!B` | cell_rise | 0.202392 | 0.00090147 | 0.1885 | 0.1859 | -2.67 | -1.42% | 0.28 |
| fa_1 | library | CIN->COUT | combinational | `A&!B` | fall_transition | 0.0165253 | 0.00612152 | 0.0998 | 0.0982 | -1.61 | -1.61% | 0.32 |
| fa_1 | library | CIN->COUT | combinational | `A&!B` | rise_transition | 0.202392 | 0.00090147 | 0.0358 | 0.0364 | 0.59 | 1.64% | 0.29 |
| fa_1 | library | CIN->SUM | combinational | `!A&!B` | cell_fall | 1.24399 | 0.00610525 | 0.9511 | 0.9449 | -6.18 | -0.65% | 0.13 |
| fa_1 | library | CIN->SUM | combinational | `!A&!B` | cell_rise | 0.202392 | 0.00610525 | 0.1991 | 0.1965 | -2.65 | -1.33% | 0.27 |
| fa_1 | library | CIN->SUM | combinational | `!A&!B` | fall_transition | 0.0165253 | 0.00610525 | 0.1015 | 0.1007 | -0.86 | -0.85% | 0.17 |
| fa_1 | library | CIN->SUM | combinational | `!A&!B` | rise_transition | 0.202392 | 0.000900835 | 0.0361 | 0.0356 | -0.52 | -1.45% | 0.26 |
| fa_1 | library | CIN->SUM | combinational | `!A&B` | cell_fall | 1.24399 | 0.00610525 | 0.6478 | 0.6443 | -3.50 | -0.54% | 0.11 |
| fa_1 | library | CIN->SUM | combinational | `!A&B` | cell_rise | 1.24399 | 0.00610525 | 1.0477 | 1.0429 | -4.80 | -0.46% | 0.09 |
| fa_1 | library | CIN->SUM | combinational | `!A&B` | fall_transition | 0.0165253 | 0.00610525 | 0.0821 | 0.0814 | -0.71 | -0.87% | 0.17 |
| fa_1 | library | CIN->SUM | combinational | `!A&B` | rise_transition | 1.24399 | 0.00610525 | 0.0812 | 0.0817 | 0.48 | 0.59% | 0.12 |
| fa_1 | library | CIN->SUM | combinational | `A&!B` | cell_fall | 1.24399 | 0.00610525 | 0.6169 | 0.6129 | -3.96 | -0.64% | 0.13 |
| fa_1 | library | CIN->SUM | combinational | `A&!B` | cell_rise | 1.24399 | 0.00610525 | 1.0104 | 1.0057 | -4.69 | -0.46% | 0.09 |
| fa_1 | library | CIN->SUM | combinational | `A&!B` | fall_transition | 1.24399 | 0.00610525 | 0.0780 | 0.0773 | -0.67 | -0.85% | 0.17 |
| fa_1 | library | CIN->SUM | combinational | `A&!B` | rise_transition | 0.202392 | 0.00610525 | 0.0811 | 0.0814 | 0.37 | 0.45% | 0.09 |
| fa_1 | library | CIN->SUM | combinational | `A&B` | cell_fall | 0.0165253 | 0.00610525 | 0.2959 | 0.2924 | -3.52 | -1.19% | 0.24 |
| fa_1 | library | CIN->SUM | combinational | `A&B` | cell_rise | 0.202392 | 0.000900835 | 0.1850 | 0.1824 | -2.68 | -1.45% | 0.29 |
| fa_1 | library | CIN->SUM | combinational | `A&B` | fall_transition | 0.0165253 | 0.00610525 | 0.0837 | 0.0826 | -1.02 | -1.22% | 0.24 |
| fa_1 | library | CIN->SUM | combinational | `A&B` | rise_transition | 0.202392 | 0.000900835 | 0.0370 | 0.0374 | 0.38 | 1.02% | 0.19 |
| inv_1 | library | A->Y | combinational | always | cell_fall | 1.24399 | 0.000917585 | 0.0624 | 0.0610 | -1.39 | -2.23% | 0.45 |
| inv_1 | library | A->Y | combinational | always | cell_rise | 1.24399 | 0.0125392 | 0.4768 | 0.4711 | -5.71 | -1.20% | 0.24 |
| inv_1 | library | A->Y | combinational | always | fall_transition | 1.24399 | 0.146111 | 0.7553 | 0.7647 | 9.39 | 1.24% | 0.25 |
| inv_1 | library | A->Y | combinational | always | rise_transition | 1.24399 | 0.0125392 | 0.3397 | 0.3359 | -3.79 | -1.12% | 0.22 |
| mux2i_2 | library | A0->Y | combinational | `!A1&!S` | cell_fall | 1.24399 | 0.0126773 | 0.2609 | 0.2554 | -5.50 | -2.11% | 0.42 |
| mux2i_2 | library | A0->Y | combinational | `!A1&!S` | cell_rise | 1.24399 | 0.0126773 | 0.5552 | 0.5466 | -8.65 | -1.56% | 0.31 |
| mux2i_2 | library | A0->Y | combinational | `!A1&!S` | fall_transition | 1.24399 | 0.0126773 | 0.2583 | 0.2546 | -3.68 | -1.42% | 0.28 |
| mux2i_2 | library | A0->Y | combinational | `!A1&!S` | rise_transition | 0.0165253 | 0.00086241 | 0.0930 | 0.0919 | -1.11 | -1.19% | 0.24 |
| mux2i_2 | library | A0->Y | combinational | `A1&!S` | cell_fall | 1.24399 | 0.0126773 | 0.2274 | 0.2211 | -6.28 | -2.76% | 0.55 |
| mux2i_2 | library | A0->Y | combinational | `A1&!S` | cell_rise | 1.24399 | 0.0126773 | 0.6008 | 0.5931 | -7.70 | -1.28% | 0.26 |
| mux2i_2 | library | A0->Y | combinational | `A1&!S` | fall_transition | 0.15421 | 0.0126773 | 0.0947 | 0.0957 | 1.03 | 1.09% | 0.22 |
| mux2i_2 | library | A0->Y | combinational | `A1&!S` | rise_transition | 1.24399 | 0.0126773 | 0.3842 | 0.3789 | -5.32 | -1.39% | 0.28 |
| mux2i_2 | library | A1->Y | combinational | `!A0&S` | cell_fall | 1.24399 | 0.0126773 | 0.2523 | 0.2469 | -5.42 | -2.15% | 0.43 |
| mux2i_2 | library | A1->Y | combinational | `!A0&S` | cell_rise | 1.24399 | 0.0126773 | 0.5663 | 0.5576 | -8.70 | -1.54% | 0.31 |
| mux2i_2 | library | A1->Y | combinational | `!A0&S` | fall_transition | 1.24399 | 0.0126773 | 0.2557 | 0.2520 | -3.61 | -1.41% | 0.28 |
| mux2i_2 | library | A1->Y | combinational | `!A0&S` | rise_transition | 0.0165253 | 0.00086241 | 0.0950 | 0.0938 | -1.18 | -1.25% | 0.25 |
| mux2i_2 | library | A1->Y | combinational | `A0&S` | cell_fall | 1.24399 | 0.0126773 | 0.2169 | 0.2107 | -6.24 | -2.88% | 0.58 |
| mux2i_2 | library | A1->Y | combinational | `A0&S` | cell_rise | 1.24399 | 0.0126773 | 0.6088 | 0.6010 | -7.80 | -1.28% | 0.26 |
| mux2i_2 | library | A1->Y | combinational | `A0&S` | fall_transition | 1.24399 | 0.0126773 | 0.2780 | 0.2751 | -2.90 | -1.04% | 0.21 |
| mux2i_2 | library | A1->Y | combinational | `A0&S` | rise_transition | 1.24399 | 0.0126773 | 0.3814 | 0.3760 | -5.33 | -1.40% | 0.28 |
| mux2i_2 | library | S->Y | combinational | `!A0&A1` | cell_fall | 1.24399 | 0.0126773 | 0.2428 | 0.2378 | -5.02 | -2.07% | 0.41 |
| mux2i_2 | library | S->Y | combinational | `!A0&A1` | cell_rise | 1.24399 | 0.0126773 | 0.5874 | 0.5815 | -5.94 | -1.01% | 0.20 |
| mux2i_2 | library | S->Y | combinational | `!A0&A1` | fall_transition | 1.24399 | 0.0126773 | 0.2139 | 0.2114 | -2.50 | -1.17% | 0.23 |
| mux2i_2 | library | S->Y | combinational | `!A0&A1` | rise_transition | 1.24399 | 0.0126773 | 0.3309 | 0.3287 | -2.19 | -0.66% | 0.13 |
| mux2i_2 | library | S->Y | combinational | `A0&!A1` | cell_fall | 1.24399 | 0.0126773 | 0.4989 | 0.4963 | -2.66 | -0.53% | 0.11 |
| mux2i_2 | library | S->Y | combinational | `A0&!A1` | cell_rise | 1.24399 | 0.00086241 | 0.2734 | 0.2717 | -1.64 | -0.60% | 0.12 |
| mux2i_2 | library | S->Y | combinational | `A0&!A1` | fall_transition | 1.24399 | 0.0126773 | 0.0911 | 0.0912 | 0.14 | 0.16% | 0.03 |
| mux2i_2 | library | S->Y | combinational | `A0&!A1` | rise_transition | 1.24399 | 0.0126773 | 0.2089 | 0.2092 | 0.28 | 0.13% | 0.03 |
| nand2_1 | library | A->Y | combinational | `B` | cell_fall | 1.24399 | 0.000908275 | 0.0791 | 0.0776 | -1.45 | -1.84% | 0.37 |
| nand2_1 | library | A->Y | combinational | `B` | cell_rise | 1.24399 | 0.0119697 | 0.5047 | 0.4992 | -5.53 | -1.10% | 0.22 |
| nand2_1 | library | A->Y | combinational | `B` | fall_transition | 1.24399 | 0.114961 | 0.9037 | 0.9266 | 22.84 | 2.53% | 0.51 |
| nand2_1 | library | A->Y | combinational | `B` | rise_transition | 1.24399 | 0.114961 | 1.1440 | 1.1706 | 26.62 | 2.33% | 0.47 |
| nand2_1 | library | B->Y | combinational | `A` | cell_fall | 1.24399 | 0.000908275 | 0.0960 | 0.0945 | -1.51 | -1.57% | 0.31 |
| nand2_1 | library | B->Y | combinational | `A` | cell_rise | 1.24399 | 0.0119697 | 0.5270 | 0.5218 | -5.26 | -1.00% | 0.20 |
| nand2_1 | library | B->Y | combinational | `A` | fall_transition | 1.24399 | 0.114961 | 0.8788 | 0.8955 | 16.78 | 1.91% | 0.38 |
| nand2_1 | library | B->Y | combinational | `A` | rise_transition | 1.24399 | 0.114961 | 1.1506 | 1.1766 | 25.99 | 2.26% | 0.45 |
| nor3_1 | library | A->Y | combinational | `!B&!C` | cell_fall | 1.24399 | 0.0381244 | 0.5123 | 0.5003 | -11.97 | -2.34% | 0.47 |
| nor3_1 | library | A->Y | combinational | `!B&!C` | cell_rise | 0.0165253 | 0.00079248 | 0.1266 | 0.1256 | -1.00 | -0.79% | 0.16 |
| nor3_1 | library | A->Y | combinational | `!B&!C` | fall_transition | 1.24399 | 0.0381244 | 0.4028 | 0.3961 | -6.69 | -1.66% | 0.33 |
| nor3_1 | library | A->Y | combinational | `!B&!C` | rise_transition | 1.24399 | 0.0381244 | 1.1587 | 1.1665 | 7.74 | 0.67% | 0.13 |
| nor3_1 | library | B->Y | combinational | `!A&!C` | cell_fall | 1.24399 | 0.0381244 | 0.4918 | 0.4794 | -12.38 | -2.52% | 0.50 |
| nor3_1 | library | B->Y | combinational | `!A&!C` | cell_rise | 1.24399 | 0.00373142 | 0.5387 | 0.5340 | -4.63 | -0.86% | 0.17 |
| nor3_1 | library | B->Y | combinational | `!A&!C` | fall_transition | 1.24399 | 0.0381244 | 0.3999 | 0.3933 | -6.69 | -1.67% | 0.33 |
| nor3_1 | library | B->Y | combinational | `!A&!C` | rise_transition | 1.24399 | 0.0381244 | 1.1578 | 1.1691 | 11.31 | 0.98% | 0.20 |
| nor3_1 | library | C->Y | combinational | `!A&!B` | cell_fall | 1.24399 | 0.0381244 | 0.4909 | 0.4780 | -12.98 | -2.64% | 0.53 |
| nor3_1 | library | C->Y | combinational | `!A&!B` | cell_rise | 1.24399 | 0.00373142 | 0.5051 | 0.5001 | -5.03 | -1.00% | 0.20 |
| nor3_1 | library | C->Y | combinational | `!A&!B` | fall_transition | 1.24399 | 0.0381244 | 0.3997 | 0.3931 | -6.60 | -1.65% | 0.33 |
| nor3_1 | library | C->Y | combinational | `!A&!B` | rise_transition | 1.24399 | 0.0381244 | 1.1647 | 1.1811 | 16.36 | 1.40% | 0.28 |

Each row is the worst of the arc's unseen values in that table. Every value is in `build/check/unseen-typical.csv`.
