# NLDM grids at tt_025C_1v80

| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |
|---|---|---|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__o2bb2ai_1/A1_N-Y | 3 | 10 | 8 | 0.1408 | 2 | 285 | 0.77 | A2_N&B1&B2 cell_rise, 0.2121, 0.0008095 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/A2_N-Y | 3 | 10 | 8 | 0.1408 | 2 | 285 | 0.79 | A1_N&B1&B2 cell_rise, 0.2121, 0.0008095 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B1-Y | 3 | 11 | 8 | 0.07027 | 2 | 315 | 0.93 | !A1_N&!A2_N&!B2 cell_fall, 0.8731, 0.01277 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B2-Y | 3 | 13 | 11 | 0.07028 | 3 | 525 | 1.00 | !A1_N&!A2_N&!B1 rise_transition, 0.09391, 0.0005 |
| hd/sky130_fd_sc_hd__mux2i_1/A0-Y | 2 | 14 | 10 | 0.06972 | 3 | 513 | 0.98 | A1&!S cell_fall, 1.395, 0.003099 |
| hd/sky130_fd_sc_hd__mux2i_1/A1-Y | 2 | 14 | 10 | 0.06972 | 3 | 513 | 0.97 | A0&S cell_fall, 1.395, 0.003099 |
| hd/sky130_fd_sc_hd__mux2i_1/S-Y | 2 | 11 | 8 | 0.07018 | 2 | 315 | 0.92 | !A0&A1 cell_fall, 0.8731, 0.01276 |
| hd/sky130_fd_sc_hd__xnor2_1/A-Y | 2 | 11 | 8 | 0.07028 | 2 | 315 | 0.93 | !B cell_fall, 0.8731, 0.01277 |
| hd/sky130_fd_sc_hd__xnor2_1/B-Y | 2 | 13 | 11 | 0.07028 | 3 | 525 | 0.99 | fall_transition, 0.1712, 0.01277 |
| hd/sky130_fd_sc_hd__nand3b_4/A_N-Y | 1 | 10 | 8 | 0.5669 | 2 | 285 | 0.98 | fall_transition, 0.2121, 0.0005 |
| hd/sky130_fd_sc_hd__nand3b_4/B-Y | 1 | 13 | 13 | 0.5648 | 3 | 625 | 0.97 | rise_transition, 1.291, 0.3858 |
| hd/sky130_fd_sc_hd__nand3b_4/C-Y | 1 | 14 | 12 | 0.5622 | 3 | 621 | 0.92 | rise_transition, 1.291, 0.3841 |
| hd/sky130_fd_sc_hd__einvp_1/A-Z | 1 | 16 | 14 | 0.0714 | 3 | 837 | 0.90 | rise_transition, 0.1121, 0.000629 |
| hd/sky130_fd_sc_hd__inv_8/A-Y | 1 | 15 | 19 | 1.143 | 3 | 1073 | 0.76 | cell_fall, 0.7686, 0.5697 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A1_N-Y | 3 | 9 | 8 | 0.1511 | 2 | 255 | 0.97 | A2_N&B1&B2 cell_rise, 0.479, 0.0008155 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A2_N-Y | 3 | 9 | 8 | 0.1511 | 2 | 255 | 0.98 | A1_N&B1&B2 cell_rise, 0.479, 0.0008155 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B1-Y | 3 | 10 | 8 | 0.07258 | 2 | 285 | 0.92 | !A1_N&!A2_N&!B2 cell_fall, 0.2121, 0.000759 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B2-Y | 3 | 12 | 8 | 0.07258 | 2 | 345 | 0.99 | cell_fall, 0.8731, 0.006409 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A0-Y | 2 | 13 | 9 | 0.07177 | 3 | 425 | 0.90 | !A1&!S fall_transition, 0.04156, 0.0005 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A1-Y | 2 | 13 | 9 | 0.07177 | 3 | 425 | 0.89 | A0&S cell_fall, 0.3865, 0.01295 |
| hdll/sky130_fd_sc_hdll__mux2i_1/S-Y | 2 | 10 | 8 | 0.07248 | 2 | 285 | 0.98 | cell_fall, 1.5, 0.02654 |
| hdll/sky130_fd_sc_hdll__xnor2_1/A-Y | 2 | 10 | 8 | 0.07258 | 2 | 285 | 0.96 | rise_transition, 0.09391, 0.0005 |
| hdll/sky130_fd_sc_hdll__xnor2_1/B-Y | 2 | 13 | 8 | 0.07258 | 3 | 375 | 0.99 | !A cell_fall, 0.8731, 0.006409 |
| hdll/sky130_fd_sc_hdll__nand3b_4/A_N-Y | 1 | 9 | 8 | 0.546 | 2 | 255 | 0.95 | cell_rise, 0.479, 0.006855 |
| hdll/sky130_fd_sc_hdll__nand3b_4/B-Y | 1 | 13 | 13 | 0.5459 | 3 | 625 | 0.81 | rise_transition, 0.04156, 0.00369 |
| hdll/sky130_fd_sc_hdll__nand3b_4/C-Y | 1 | 15 | 13 | 0.5459 | 4 | 725 | 0.69 | rise_transition, 0.04156, 0.0005 |
| hdll/sky130_fd_sc_hdll__einvp_1/A-Z | 1 | 16 | 12 | 0.07367 | 4 | 713 | 0.97 | cell_fall, 0.3865, 0.006459 |
| hdll/sky130_fd_sc_hdll__inv_8/A-Y | 1 | 15 | 18 | 1.229 | 3 | 1015 | 0.81 | cell_fall, 0.5716, 0.1998 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_enable | 2 | 14 | 14 | 0.0714 | 3 | 729 | 0.89 | cell_fall, 0.09391, 0.001278 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_disable | 2 | 8 | none | - | 1 | 15 | 0.62 | cell_fall, 0.479 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_enable | 2 | 14 | 12 | 0.07367 | 4 | 621 | 0.88 | cell_fall, 0.09391, 0.00063 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_disable | 2 | 8 | none | - | 1 | 15 | 0.82 | cell_fall, 0.479 |

Made by `bin/mazarc characterise -cells o2bb2ai_1,mux2i_1,xnor2_1,nand3b_4,einvp_1,inv_8 -corner tt_025C_1v80` in 695 s of wall time.

| figure | ee9c124, 2026-12-20 | fdcc567, 2026-12-21 | this run |
|---|---|---|---|
| wall time (s) | 1046 | 1155 | 695 |
| CPU time of the decks that ran, ngspice on one thread each (s) | 7107 | 7890 | 2586 |
| decks | 217 | 217 | 112 |
| transient points simulated (delay, three-state and turn-off decks) | 27382 | 27382 | 24104 |
| grid entries (states x slews x loads of every arc row) | 7404 | 7404 | 6911 |
| transient points per grid entry | 3.70 | 3.70 | 3.49 |
| CPU per grid entry (s) | 0.960 | 1.066 | 0.374 |
| cost per transient point, fitted over the delay decks (s) | 0.204 | 0.235 | 0.094 |
| model load a deck, fitted (s) | 6.60 | 8.20 | 3.82 |
| share of the CPU time spent loading models | 20.2% | 22.5% | 16.5% |

The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds. A three-state arc (named with its timing type) has a grid of its own on the same base axes, judged on the slowest state of each output edge, which its one timing group holds. A disable arc is timed by the driver's turn-off current over the slew alone, so it has no load axis.

## Disable delays beside the kit's

| library | cell | arc | table | slew (ns) | Mazarc (ps) | kit, least load (ps) | kit, largest load (ps) | Mazarc / kit, least load |
|---|---|---|---|---|---|---|---|---|
| hd | einvp_1 | TE-Z | cell_rise | 0.01 | 10.9 | 12.9 | 12.9 | 0.85 |
| hd | einvp_1 | TE-Z | cell_rise | 0.02305 | 10.0 | 13.9 | 13.9 | 0.72 |
| hd | einvp_1 | TE-Z | cell_rise | 0.05313 | 8.8 | 13.2 | 13.3 | 0.67 |
| hd | einvp_1 | TE-Z | cell_rise | 0.1225 | 9.6 | 16.4 | 16.4 | 0.59 |
| hd | einvp_1 | TE-Z | cell_rise | 0.2823 | 12.8 | 17.0 | 17.0 | 0.75 |
| hd | einvp_1 | TE-Z | cell_rise | 0.6507 | 20.4 | 28.3 | 28.3 | 0.72 |
| hd | einvp_1 | TE-Z | cell_rise | 1.5 | 37.8 | 43.9 | 44.2 | 0.86 |
| hd | einvp_1 | TE-Z | cell_fall | 0.01 | 69.5 | 95.7 | 95.9 | 0.73 |
| hd | einvp_1 | TE-Z | cell_fall | 0.02305 | 74.7 | 100.9 | 100.9 | 0.74 |
| hd | einvp_1 | TE-Z | cell_fall | 0.05313 | 88.1 | 115.7 | 115.7 | 0.76 |
| hd | einvp_1 | TE-Z | cell_fall | 0.1225 | 118.1 | 148.8 | 149.5 | 0.79 |
| hd | einvp_1 | TE-Z | cell_fall | 0.2823 | 169.1 | 212.1 | 212.1 | 0.80 |
| hd | einvp_1 | TE-Z | cell_fall | 0.6507 | 248.7 | 309.0 | 309.2 | 0.80 |
| hd | einvp_1 | TE-Z | cell_fall | 1.5 | 389.9 | 457.1 | 459.5 | 0.85 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.01 | 11.5 | 15.0 | 15.1 | 0.76 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.02305 | 10.2 | 16.0 | 16.1 | 0.64 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.05313 | 8.1 | 14.5 | 14.7 | 0.56 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.1225 | 6.8 | 15.9 | 16.3 | 0.43 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.2823 | 5.3 | 19.3 | 20.5 | 0.27 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.6507 | 2.2 | 24.1 | 24.3 | 0.09 |
| hdll | einvp_1 | TE-Z | cell_rise | 1.5 | -4.8 | 40.2 | 40.2 | -0.12 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.01 | 76.1 | 102.8 | 102.8 | 0.74 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.02305 | 81.3 | 105.4 | 105.7 | 0.77 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.05313 | 94.9 | 115.8 | 116.2 | 0.82 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.1225 | 125.7 | 142.1 | 142.9 | 0.88 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.2823 | 178.8 | 198.7 | 198.9 | 0.90 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.6507 | 259.8 | 289.8 | 290.6 | 0.90 |
| hdll | einvp_1 | TE-Z | cell_fall | 1.5 | 391.9 | 437.0 | 440.3 | 0.90 |

A cell_rise of a disable arc is a low output released, and a cell_fall a high one. Mazarc's value is read from its table by linear interpolation in the slew.

## Leakage at tt_025C_1v80

| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |
|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 0.4346 | 0.5608 | 0.77 | 0.18% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 5.508 | 1.551 | 3.55 | 0.01% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 2.955 | 2.008 | 1.47 | 0.01% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 5.506 | 0.8393 | 6.56 | 0.01% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 0.5843 | 0.7606 | 0.77 | 0.18% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 5.658 | 1.75 | 3.23 | 0.01% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 3.105 | 2.207 | 1.41 | 0.02% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 5.656 | 1.038 | 5.45 | 0.01% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 0.5975 | 0.8514 | 0.70 | 0.11% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 5.671 | 1.84 | 3.08 | 0.01% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 3.118 | 2.298 | 1.36 | 0.01% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 5.669 | 1.129 | 5.02 | 0.01% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 5.527 | 2.989 | 1.85 | 0.01% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 5.671 | 3.24 | 1.75 | 0.01% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 5.671 | 3.241 | 1.75 | 0.00% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 5.671 | 3.24 | 1.75 | 0.01% |
| hd | mux2i_1 | !A0&!A1&!S | 0.5026 | 0.5004 | 1.00 | 0.14% |
| hd | mux2i_1 | !A0&!A1&S | 3.005 | 9.401 | 0.32 | 0.03% |
| hd | mux2i_1 | !A0&A1&!S | 0.6523 | 0.6906 | 0.94 | 0.12% |
| hd | mux2i_1 | !A0&A1&S | 5.621 | 11.52 | 0.49 | 0.01% |
| hd | mux2i_1 | A0&!A1&!S | 3.118 | 2.869 | 1.09 | 0.01% |
| hd | mux2i_1 | A0&!A1&S | 3.155 | 9.591 | 0.33 | 0.03% |
| hd | mux2i_1 | A0&A1&!S | 5.669 | 2.412 | 2.35 | 0.00% |
| hd | mux2i_1 | A0&A1&S | 8.172 | 10.14 | 0.81 | 0.01% |
| hd | xnor2_1 | !A&!B | 0.4346 | 0.4804 | 0.90 | 0.23% |
| hd | xnor2_1 | !A&B | 5.658 | 2.557 | 2.21 | 0.02% |
| hd | xnor2_1 | A&!B | 3.118 | 2.237 | 1.39 | 0.02% |
| hd | xnor2_1 | A&B | 5.671 | 2.987 | 1.90 | 0.01% |
| hd | nand3b_4 | !A_N&!B&!C | 0.5915 | 40.68 | 0.01 | 0.21% |
| hd | nand3b_4 | !A_N&!B&C | 1.056 | 1.685 | 0.63 | 0.09% |
| hd | nand3b_4 | !A_N&B&!C | 1.178 | 1.428 | 0.82 | 0.13% |
| hd | nand3b_4 | !A_N&B&C | 32.92 | 14.79 | 2.23 | 0.00% |
| hd | nand3b_4 | A_N&!B&!C | 2.949 | 30.49 | 0.10 | 0.04% |
| hd | nand3b_4 | A_N&!B&C | 2.96 | 10.63 | 0.28 | 0.04% |
| hd | nand3b_4 | A_N&B&!C | 3.036 | 10.61 | 0.29 | 0.05% |
| hd | nand3b_4 | A_N&B&C | 3.612 | 12.37 | 0.29 | 0.02% |
| hd | einvp_1 | !A&!TE | 0.1281 | 0.4082 | 0.31 | 0.10% |
| hd | einvp_1 | !A&TE | 4.292 | 1.13 | 3.80 | 0.00% |
| hd | einvp_1 | A&!TE | 0.1655 | 0.4579 | 0.36 | 0.08% |
| hd | einvp_1 | A&TE | 6.795 | 3.452 | 1.97 | 0.00% |
| hd | inv_8 | !A | 1.774 | 3.821 | 0.46 | 0.03% |
| hd | inv_8 | A | 21.8 | 8.279 | 2.63 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 0.2335 | 0.599 | 0.39 | 0.50% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 1.299 | 13.43 | 0.10 | 0.06% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 0.7746 | 18.58 | 0.04 | 0.05% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 1.293 | 13.35 | 0.10 | 0.04% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 0.3023 | 0.8083 | 0.37 | 0.41% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 1.368 | 0.5985 | 2.29 | 0.06% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 0.8433 | 0.812 | 1.04 | 0.05% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 1.362 | 0.4897 | 2.78 | 0.04% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 0.2866 | 0.851 | 0.34 | 0.40% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 1.352 | 0.6462 | 2.09 | 0.06% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 0.8277 | 0.8547 | 0.97 | 0.05% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 1.346 | 0.5328 | 2.53 | 0.03% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 1.307 | 0.6993 | 1.87 | 0.06% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 1.352 | 0.9604 | 1.41 | 0.01% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 1.352 | 0.9545 | 1.42 | 0.02% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 1.352 | 0.9559 | 1.41 | 0.03% |
| hdll | mux2i_1 | !A0&!A1&!S | 0.2403 | 0.5605 | 0.43 | 0.48% |
| hdll | mux2i_1 | !A0&!A1&S | 0.7696 | 2.005 | 0.38 | 0.12% |
| hdll | mux2i_1 | !A0&A1&!S | 0.309 | 0.7575 | 0.41 | 0.22% |
| hdll | mux2i_1 | !A0&A1&S | 1.357 | 2.337 | 0.58 | 0.03% |
| hdll | mux2i_1 | A0&!A1&!S | 0.8276 | 0.8501 | 0.97 | 0.05% |
| hdll | mux2i_1 | A0&!A1&S | 0.8381 | 2.197 | 0.38 | 0.07% |
| hdll | mux2i_1 | A0&A1&!S | 1.346 | 0.7263 | 1.85 | 0.03% |
| hdll | mux2i_1 | A0&A1&S | 1.875 | 2.018 | 0.93 | 0.02% |
| hdll | xnor2_1 | !A&!B | 0.2334 | 0.5075 | 0.46 | 0.39% |
| hdll | xnor2_1 | !A&B | 1.368 | 0.8257 | 1.66 | 0.04% |
| hdll | xnor2_1 | A&!B | 0.8275 | 0.8077 | 1.02 | 0.01% |
| hdll | xnor2_1 | A&B | 1.352 | 0.8939 | 1.51 | 0.03% |
| hdll | nand3b_4 | !A_N&!B&!C | 0.4101 | 40.72 | 0.01 | 0.51% |
| hdll | nand3b_4 | !A_N&!B&C | 0.5524 | 1.742 | 0.32 | 0.39% |
| hdll | nand3b_4 | !A_N&B&!C | 0.6869 | 1.503 | 0.46 | 0.33% |
| hdll | nand3b_4 | !A_N&B&C | 7.624 | 3.376 | 2.26 | 0.01% |
| hdll | nand3b_4 | A_N&!B&!C | 0.8048 | 1.934 | 0.42 | 0.23% |
| hdll | nand3b_4 | A_N&!B&C | 0.8063 | 2.095 | 0.38 | 0.24% |
| hdll | nand3b_4 | A_N&B&!C | 0.8519 | 2.073 | 0.41 | 0.23% |
| hdll | nand3b_4 | A_N&B&C | 1.019 | 3.908 | 0.26 | 0.19% |
| hdll | einvp_1 | !A&!TE | 0.0877 | 0.4098 | 0.21 | 0.20% |
| hdll | einvp_1 | !A&TE | 3.363 | 0.7035 | 4.78 | 0.01% |
| hdll | einvp_1 | A&!TE | 0.1099 | 9.415 | 0.01 | 0.18% |
| hdll | einvp_1 | A&TE | 3.892 | 0.8548 | 4.55 | 0.01% |
| hdll | inv_8 | !A | 0.7811 | 3.915 | 0.20 | 0.03% |
| hdll | inv_8 | A | 5.017 | 1.825 | 2.75 | 0.01% |

Leakage is the power drawn from VPWR and VPB at DC, solved at gmin 1e-17 S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing; where that cell holds no leakage_power group (the hdll Liberty of ss_n40C_1v44 gives every cell a cell_leakage_power of 0 and no states), the row says none shipped.
