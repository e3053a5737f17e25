# NLDM grids at ff_100C_1v95

| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |
|---|---|---|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__o2bb2ai_1/A1_N-Y | 3 | 10 | 9 | 0.1596 | 2 | 323 | 0.73 | A2_N&B1&B2 cell_rise, 0.2121, 0.0008195 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/A2_N-Y | 3 | 9 | 8 | 0.1596 | 2 | 255 | 0.97 | A1_N&!B1&B2 cell_rise, 0.479, 0.001868 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B1-Y | 3 | 13 | 11 | 0.09253 | 3 | 525 | 0.88 | !A1_N&!A2_N&!B2 cell_fall, 1.395, 0.01535 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B2-Y | 3 | 13 | 13 | 0.09254 | 3 | 625 | 0.96 | !A1_N&!A2_N&!B1 cell_fall, 1.395, 0.03236 |
| hd/sky130_fd_sc_hd__mux2i_1/A0-Y | 2 | 13 | 12 | 0.09177 | 3 | 575 | 0.96 | A1&!S cell_fall, 1.291, 0.03214 |
| hd/sky130_fd_sc_hd__mux2i_1/A1-Y | 2 | 13 | 12 | 0.09177 | 3 | 575 | 0.96 | A0&S cell_fall, 1.291, 0.03214 |
| hd/sky130_fd_sc_hd__mux2i_1/S-Y | 2 | 14 | 11 | 0.0925 | 3 | 567 | 0.96 | cell_rise, 0.1712, 0.0005 |
| hd/sky130_fd_sc_hd__xnor2_1/A-Y | 2 | 13 | 11 | 0.09254 | 3 | 525 | 0.88 | !B cell_fall, 1.395, 0.01535 |
| hd/sky130_fd_sc_hd__xnor2_1/B-Y | 2 | 15 | 13 | 0.09254 | 3 | 725 | 0.99 | rise_transition, 0.04156, 0.0005 |
| hd/sky130_fd_sc_hd__nand3b_4/A_N-Y | 1 | 10 | 9 | 0.6433 | 2 | 323 | 0.83 | cell_rise, 0.2121, 0.002629 |
| hd/sky130_fd_sc_hd__nand3b_4/B-Y | 1 | 10 | 13 | 0.6407 | 2 | 475 | 0.97 | rise_transition, 0.09391, 0.003244 |
| hd/sky130_fd_sc_hd__nand3b_4/C-Y | 1 | 11 | 14 | 0.6376 | 3 | 567 | 0.99 | cell_fall, 0.2121, 0.002623 |
| hd/sky130_fd_sc_hd__einvp_1/A-Z | 1 | 17 | 15 | 0.09376 | 4 | 957 | 0.85 | rise_transition, 0.04156, 0.001937 |
| hd/sky130_fd_sc_hd__inv_8/A-Y | 1 | 16 | 18 | 1.306 | 4 | 1085 | 0.84 | cell_fall, 0.7686, 0.6448 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A1_N-Y | 3 | 9 | 8 | 0.1917 | 2 | 255 | 0.96 | A2_N&B1&B2 cell_rise, 0.479, 0.001953 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A2_N-Y | 3 | 9 | 8 | 0.1917 | 2 | 255 | 0.94 | A1_N&B1&B2 cell_rise, 0.479, 0.001953 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B1-Y | 3 | 11 | 8 | 0.09461 | 2 | 315 | 0.97 | !A1_N&!A2_N&!B2 cell_fall, 0.8731, 0.01557 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B2-Y | 3 | 13 | 13 | 0.09461 | 3 | 625 | 0.88 | !A1_N&!A2_N&!B1 rise_transition, 0.04156, 0.0005 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A0-Y | 2 | 15 | 11 | 0.09357 | 3 | 609 | 1.00 | A1&!S cell_fall, 0.3865, 0.01546 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A1-Y | 2 | 15 | 11 | 0.09356 | 3 | 609 | 1.00 | A0&S cell_fall, 0.3865, 0.01546 |
| hdll/sky130_fd_sc_hdll__mux2i_1/S-Y | 2 | 12 | 8 | 0.09456 | 2 | 345 | 0.97 | !A0&A1 cell_fall, 0.8731, 0.01557 |
| hdll/sky130_fd_sc_hdll__xnor2_1/A-Y | 2 | 11 | 8 | 0.09462 | 2 | 315 | 0.97 | !B cell_fall, 0.8731, 0.01557 |
| hdll/sky130_fd_sc_hdll__xnor2_1/B-Y | 2 | 24 | 24 | 0.09461 | 8 | 2209 | 15.50 (axis capped at 24 points) | fall_transition, 0.005049, 0.0005739 |
| hdll/sky130_fd_sc_hdll__nand3b_4/A_N-Y | 1 | 10 | 9 | 0.6222 | 2 | 323 | 0.86 | cell_rise, 0.2121, 0.002607 |
| hdll/sky130_fd_sc_hdll__nand3b_4/B-Y | 1 | 11 | 14 | 0.6221 | 3 | 567 | 0.98 | cell_rise, 0.2121, 0.01528 |
| hdll/sky130_fd_sc_hdll__nand3b_4/C-Y | 1 | 10 | 13 | 0.6221 | 3 | 475 | 0.97 | cell_rise, 1.5, 0.4234 |
| hdll/sky130_fd_sc_hdll__einvp_1/A-Z | 1 | 15 | 14 | 0.09578 | 3 | 783 | 1.00 | rise_transition, 0.1121, 0.001355 |
| hdll/sky130_fd_sc_hdll__inv_8/A-Y | 1 | 14 | 18 | 1.575 | 3 | 945 | 0.96 | rise_transition, 0.04156, 0.004994 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_enable | 2 | 16 | 18 | 0.09376 | 3 | 1085 | 0.95 | cell_fall, 0.7686, 0.005366 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_disable | 2 | 8 | none | - | 1 | 15 | 0.50 | cell_fall, 0.09391 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_enable | 2 | 16 | 17 | 0.09578 | 4 | 1023 | 0.94 | cell_fall, 1.395, 0.008741 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_disable | 2 | 8 | none | - | 1 | 15 | 0.68 | cell_fall, 0.09391 |

Made by `bin/mazarc characterise -cells o2bb2ai_1,mux2i_1,xnor2_1,nand3b_4,einvp_1,inv_8 -corner ff_100C_1v95` in 1670 s of wall time.

| figure | ee9c124, 2026-12-20 | fdcc567, 2026-12-21 | this run |
|---|---|---|---|
| wall time (s) | 1046 | 1155 | 1670 |
| CPU time of the decks that ran, ngspice on one thread each (s) | 7107 | 7890 | 4711 |
| decks | 217 | 217 | 155 |
| transient points simulated (delay, three-state and turn-off decks) | 27382 | 27382 | 34836 |
| grid entries (states x slews x loads of every arc row) | 7404 | 7404 | 9318 |
| transient points per grid entry | 3.70 | 3.70 | 3.74 |
| CPU per grid entry (s) | 0.960 | 1.066 | 0.506 |
| cost per transient point, fitted over the delay decks (s) | 0.204 | 0.235 | 0.116 |
| model load a deck, fitted (s) | 6.60 | 8.20 | 6.12 |
| share of the CPU time spent loading models | 20.2% | 22.5% | 20.1% |

The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds. A three-state arc (named with its timing type) has a grid of its own on the same base axes, judged on the slowest state of each output edge, which its one timing group holds. A disable arc is timed by the driver's turn-off current over the slew alone, so it has no load axis.

## Disable delays beside the kit's

| library | cell | arc | table | slew (ns) | Mazarc (ps) | kit, least load (ps) | kit, largest load (ps) | Mazarc / kit, least load |
|---|---|---|---|---|---|---|---|---|
| hd | einvp_1 | TE-Z | cell_rise | 0.01 | 9.8 | 10.4 | 10.5 | 0.93 |
| hd | einvp_1 | TE-Z | cell_rise | 0.02305 | 10.0 | 12.0 | 12.5 | 0.83 |
| hd | einvp_1 | TE-Z | cell_rise | 0.05313 | 12.9 | 17.2 | 17.9 | 0.75 |
| hd | einvp_1 | TE-Z | cell_rise | 0.1225 | 21.8 | 29.4 | 30.3 | 0.74 |
| hd | einvp_1 | TE-Z | cell_rise | 0.2823 | 43.4 | 59.9 | 59.9 | 0.72 |
| hd | einvp_1 | TE-Z | cell_rise | 0.6507 | 93.4 | 129.5 | 130.0 | 0.72 |
| hd | einvp_1 | TE-Z | cell_rise | 1.5 | 208.9 | 292.2 | 292.3 | 0.71 |
| hd | einvp_1 | TE-Z | cell_fall | 0.01 | 54.0 | 65.0 | 65.3 | 0.83 |
| hd | einvp_1 | TE-Z | cell_fall | 0.02305 | 58.4 | 69.5 | 69.7 | 0.84 |
| hd | einvp_1 | TE-Z | cell_fall | 0.05313 | 69.0 | 81.2 | 81.2 | 0.85 |
| hd | einvp_1 | TE-Z | cell_fall | 0.1225 | 89.3 | 103.4 | 103.4 | 0.86 |
| hd | einvp_1 | TE-Z | cell_fall | 0.2823 | 123.4 | 139.3 | 139.3 | 0.89 |
| hd | einvp_1 | TE-Z | cell_fall | 0.6507 | 187.8 | 204.4 | 204.6 | 0.92 |
| hd | einvp_1 | TE-Z | cell_fall | 1.5 | 319.0 | 333.7 | 333.9 | 0.96 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.01 | 10.1 | 11.5 | 11.5 | 0.88 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.02305 | 10.1 | 13.7 | 13.7 | 0.74 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.05313 | 12.1 | 16.4 | 16.5 | 0.73 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.1225 | 19.0 | 25.3 | 25.9 | 0.75 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.2823 | 36.3 | 49.2 | 49.2 | 0.74 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.6507 | 76.6 | 102.0 | 102.3 | 0.75 |
| hdll | einvp_1 | TE-Z | cell_rise | 1.5 | 169.6 | 226.7 | 226.7 | 0.75 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.01 | 58.7 | 73.8 | 73.8 | 0.80 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.02305 | 63.3 | 76.1 | 76.2 | 0.83 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.05313 | 74.6 | 84.3 | 84.4 | 0.89 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.1225 | 96.8 | 104.6 | 105.2 | 0.92 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.2823 | 132.7 | 139.6 | 140.0 | 0.95 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.6507 | 196.2 | 200.6 | 200.6 | 0.98 |
| hdll | einvp_1 | TE-Z | cell_fall | 1.5 | 321.0 | 320.3 | 320.5 | 1.00 |

A cell_rise of a disable arc is a low output released, and a cell_fall a high one. Mazarc's value is read from its table by linear interpolation in the slew.

## Leakage at ff_100C_1v95

| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |
|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 121.8 | 1814 | 0.07 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 957.1 | 5302 | 0.18 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 756 | 5619 | 0.13 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 505.4 | 2716 | 0.19 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 174.9 | 2529 | 0.07 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 1010 | 6017 | 0.17 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 809.1 | 6333 | 0.13 | 0.00% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 558.6 | 3430 | 0.16 | 0.00% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 191 | 2820 | 0.07 | 0.00% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 1026 | 6308 | 0.16 | 0.00% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 825.1 | 6624 | 0.12 | 0.00% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 574.6 | 3721 | 0.15 | 0.00% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 961.8 | 8147 | 0.12 | 0.00% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 1026 | 9062 | 0.11 | 0.00% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 1026 | 9062 | 0.11 | 0.00% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 1026 | 9062 | 0.11 | 0.00% |
| hd | mux2i_1 | !A0&!A1&!S | 156.3 | 1703 | 0.09 | 0.00% |
| hd | mux2i_1 | !A0&!A1&S | 556.7 | 1.437e+04 | 0.04 | 0.00% |
| hd | mux2i_1 | !A0&A1&!S | 209.4 | 2391 | 0.09 | 0.00% |
| hd | mux2i_1 | !A0&A1&S | 1226 | 1.983e+04 | 0.06 | 0.00% |
| hd | mux2i_1 | A0&!A1&!S | 825.1 | 7676 | 0.11 | 0.00% |
| hd | mux2i_1 | A0&!A1&S | 609.8 | 1.506e+04 | 0.04 | 0.00% |
| hd | mux2i_1 | A0&A1&!S | 574.6 | 6146 | 0.09 | 0.00% |
| hd | mux2i_1 | A0&A1&S | 975 | 1.655e+04 | 0.06 | 0.00% |
| hd | xnor2_1 | !A&!B | 121.8 | 1582 | 0.08 | 0.00% |
| hd | xnor2_1 | !A&B | 1010 | 7770 | 0.13 | 0.00% |
| hd | xnor2_1 | A&!B | 825.1 | 6652 | 0.12 | 0.00% |
| hd | xnor2_1 | A&B | 1026 | 8615 | 0.12 | 0.00% |
| hd | nand3b_4 | !A_N&!B&!C | 98.6 | 992.4 | 0.10 | 0.00% |
| hd | nand3b_4 | !A_N&!B&C | 311.6 | 5379 | 0.06 | 0.00% |
| hd | nand3b_4 | !A_N&B&!C | 302.9 | 4562 | 0.07 | 0.00% |
| hd | nand3b_4 | !A_N&B&C | 5782 | 4.258e+04 | 0.14 | 0.00% |
| hd | nand3b_4 | A_N&!B&!C | 487.6 | 1.471e+04 | 0.03 | 0.00% |
| hd | nand3b_4 | A_N&!B&C | 499.5 | 1.489e+04 | 0.03 | 0.00% |
| hd | nand3b_4 | A_N&B&!C | 499.6 | 1.486e+04 | 0.03 | 0.00% |
| hd | nand3b_4 | A_N&B&C | 776.2 | 2.049e+04 | 0.04 | 0.00% |
| hd | einvp_1 | !A&!TE | 55.99 | 1062 | 0.05 | 0.00% |
| hd | einvp_1 | !A&TE | 166.2 | 6691 | 0.02 | 0.00% |
| hd | einvp_1 | A&!TE | 63.6 | 1150 | 0.06 | 0.00% |
| hd | einvp_1 | A&TE | 566.6 | 1.17e+04 | 0.05 | 0.00% |
| hd | inv_8 | !A | 601.2 | 1.186e+04 | 0.05 | 0.00% |
| hd | inv_8 | A | 3804 | 2.491e+04 | 0.15 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 58.94 | 1918 | 0.03 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 124.5 | 1584 | 0.08 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 114.4 | 2082 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 81.15 | 1030 | 0.08 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 84.73 | 2666 | 0.03 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 150.3 | 2332 | 0.06 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 140.2 | 2830 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 106.9 | 1778 | 0.06 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 92.84 | 2822 | 0.03 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 158.4 | 2488 | 0.06 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 148.3 | 2986 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 115 | 1934 | 0.06 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 126.7 | 2428 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 158.4 | 3367 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 158.4 | 3367 | 0.05 | 0.00% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 158.4 | 3367 | 0.05 | 0.00% |
| hdll | mux2i_1 | !A0&!A1&!S | 76.38 | 1877 | 0.04 | 0.00% |
| hdll | mux2i_1 | !A0&!A1&S | 100.4 | 4973 | 0.02 | 0.00% |
| hdll | mux2i_1 | !A0&A1&!S | 102.2 | 2594 | 0.04 | 0.00% |
| hdll | mux2i_1 | !A0&A1&S | 172.3 | 6198 | 0.03 | 0.00% |
| hdll | mux2i_1 | A0&!A1&!S | 148.3 | 2993 | 0.05 | 0.00% |
| hdll | mux2i_1 | A0&!A1&S | 126.2 | 5668 | 0.02 | 0.00% |
| hdll | mux2i_1 | A0&A1&!S | 115 | 2473 | 0.05 | 0.00% |
| hdll | mux2i_1 | A0&A1&S | 139.1 | 5127 | 0.03 | 0.00% |
| hdll | xnor2_1 | !A&!B | 58.94 | 1665 | 0.04 | 0.00% |
| hdll | xnor2_1 | !A&B | 150.3 | 2970 | 0.05 | 0.00% |
| hdll | xnor2_1 | A&!B | 148.3 | 2893 | 0.05 | 0.00% |
| hdll | xnor2_1 | A&B | 158.4 | 3197 | 0.05 | 0.00% |
| hdll | nand3b_4 | !A_N&!B&!C | 48.02 | 1057 | 0.05 | 0.00% |
| hdll | nand3b_4 | !A_N&!B&C | 151.3 | 5539 | 0.03 | 0.00% |
| hdll | nand3b_4 | !A_N&B&!C | 147.1 | 4766 | 0.03 | 0.00% |
| hdll | nand3b_4 | !A_N&B&C | 766.4 | 1.264e+04 | 0.06 | 0.00% |
| hdll | nand3b_4 | A_N&!B&!C | 66.6 | 4471 | 0.01 | 0.00% |
| hdll | nand3b_4 | A_N&!B&C | 72.24 | 4662 | 0.02 | 0.00% |
| hdll | nand3b_4 | A_N&B&!C | 72.37 | 4629 | 0.02 | 0.00% |
| hdll | nand3b_4 | A_N&B&C | 207.8 | 1.046e+04 | 0.02 | 0.00% |
| hdll | einvp_1 | !A&!TE | 31.02 | 1086 | 0.03 | 0.00% |
| hdll | einvp_1 | !A&TE | 97.34 | 2257 | 0.04 | 0.00% |
| hdll | einvp_1 | A&!TE | 40.97 | 1199 | 0.03 | 0.00% |
| hdll | einvp_1 | A&TE | 121.4 | 2746 | 0.04 | 0.00% |
| hdll | inv_8 | !A | 294.1 | 1.209e+04 | 0.02 | 0.00% |
| hdll | inv_8 | A | 486.4 | 7082 | 0.07 | 0.00% |

Leakage is the power drawn from VPWR and VPB at DC, solved at gmin 1e-17 S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing; where that cell holds no leakage_power group (the hdll Liberty of ss_n40C_1v44 gives every cell a cell_leakage_power of 0 and no states), the row says none shipped.
