# NLDM grids at ss_n40C_1v44

| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |
|---|---|---|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__o2bb2ai_1/A1_N-Y | 3 | 8 | 8 | 0.04866 | 1 | 225 | 0.87 | fall_transition, 1.082, 0.0009616 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/A2_N-Y | 3 | 8 | 8 | 0.04866 | 1 | 225 | 0.99 | A1_N&B1&B2 fall_transition, 0.479, 0.0005 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B1-Y | 3 | 8 | 8 | 0.02094 | 1 | 225 | 0.88 | !A1_N&!A2_N&!B2 rise_transition, 1.082, 0.001453 |
| hd/sky130_fd_sc_hd__o2bb2ai_1/B2-Y | 3 | 10 | 8 | 0.02094 | 2 | 285 | 0.71 | fall_transition, 0.2121, 0.004225 |
| hd/sky130_fd_sc_hd__mux2i_1/A0-Y | 2 | 13 | 9 | 0.0208 | 3 | 425 | 0.71 | rise_transition, 0.7686, 0.0006758 |
| hd/sky130_fd_sc_hd__mux2i_1/A1-Y | 2 | 13 | 9 | 0.02079 | 3 | 425 | 0.72 | rise_transition, 0.7686, 0.0006758 |
| hd/sky130_fd_sc_hd__mux2i_1/S-Y | 2 | 9 | 8 | 0.02079 | 2 | 255 | 0.86 | rise_transition, 1.082, 0.00145 |
| hd/sky130_fd_sc_hd__xnor2_1/A-Y | 2 | 8 | 8 | 0.02094 | 1 | 225 | 0.87 | rise_transition, 1.082, 0.001453 |
| hd/sky130_fd_sc_hd__xnor2_1/B-Y | 2 | 11 | 8 | 0.02094 | 2 | 315 | 0.68 | !A fall_transition, 0.09391, 0.001966 |
| hd/sky130_fd_sc_hd__nand3b_4/A_N-Y | 1 | 9 | 8 | 0.1944 | 2 | 255 | 0.78 | fall_transition, 1.291, 0.0005 |
| hd/sky130_fd_sc_hd__nand3b_4/B-Y | 1 | 11 | 8 | 0.193 | 2 | 315 | 0.89 | rise_transition, 0.8731, 0.02512 |
| hd/sky130_fd_sc_hd__nand3b_4/C-Y | 1 | 10 | 8 | 0.1913 | 2 | 285 | 0.76 | rise_transition, 0.8731, 0.02497 |
| hd/sky130_fd_sc_hd__einvp_1/A-Z | 1 | 12 | 8 | 0.02187 | 2 | 345 | 0.72 | fall_transition, 0.04156, 0.0006789 |
| hd/sky130_fd_sc_hd__inv_8/A-Y | 1 | 14 | 12 | 0.3947 | 3 | 621 | 0.87 | rise_transition, 0.1712, 0.006043 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A1_N-Y | 3 | 8 | 8 | 0.06571 | 1 | 225 | 0.80 | A2_N&B1&B2 fall_transition, 0.479, 0.001004 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/A2_N-Y | 3 | 9 | 8 | 0.06571 | 2 | 255 | 0.67 | A1_N&B1&B2 fall_transition, 0.479, 0.00303 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B1-Y | 3 | 9 | 8 | 0.02881 | 2 | 255 | 0.86 | fall_transition, 0.2121, 0.002841 |
| hdll/sky130_fd_sc_hdll__o2bb2ai_1/B2-Y | 3 | 10 | 8 | 0.02881 | 2 | 285 | 0.76 | fall_transition, 0.2121, 0.003955 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A0-Y | 2 | 13 | 8 | 0.02841 | 3 | 375 | 0.88 | fall_transition, 0.07576, 0.0006953 |
| hdll/sky130_fd_sc_hdll__mux2i_1/A1-Y | 2 | 13 | 8 | 0.0284 | 3 | 375 | 0.83 | fall_transition, 0.07576, 0.0006952 |
| hdll/sky130_fd_sc_hdll__mux2i_1/S-Y | 2 | 10 | 8 | 0.02865 | 2 | 285 | 0.73 | rise_transition, 1.082, 0.003944 |
| hdll/sky130_fd_sc_hdll__xnor2_1/A-Y | 2 | 9 | 8 | 0.02881 | 2 | 255 | 0.84 | fall_transition, 0.2121, 0.002841 |
| hdll/sky130_fd_sc_hdll__xnor2_1/B-Y | 2 | 11 | 8 | 0.02881 | 2 | 315 | 0.92 | fall_transition, 0.253, 0.002841 |
| hdll/sky130_fd_sc_hdll__nand3b_4/A_N-Y | 1 | 9 | 8 | 0.2639 | 2 | 255 | 0.72 | fall_transition, 0.8731, 0.0005 |
| hdll/sky130_fd_sc_hdll__nand3b_4/B-Y | 1 | 13 | 10 | 0.263 | 3 | 475 | 0.84 | rise_transition, 0.3865, 0.01264 |
| hdll/sky130_fd_sc_hdll__nand3b_4/C-Y | 1 | 11 | 8 | 0.2614 | 2 | 315 | 0.94 | rise_transition, 0.8731, 0.0308 |
| hdll/sky130_fd_sc_hdll__einvp_1/A-Z | 1 | 12 | 8 | 0.02968 | 2 | 345 | 0.66 | fall_transition, 0.1712, 0.004018 |
| hdll/sky130_fd_sc_hdll__inv_8/A-Y | 1 | 12 | 11 | 0.5343 | 2 | 483 | 0.98 | rise_transition, 0.1712, 0.01842 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_enable | 2 | 8 | 8 | 0.02187 | 1 | 225 | 0.81 | cell_fall, 1.082, 0.003428 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_disable | 2 | 9 | none | - | 2 | 17 | 0.65 | cell_rise, 0.04156 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_enable | 2 | 8 | 8 | 0.02968 | 1 | 225 | 0.76 | fall_transition, 0.479, 0.0129 |
| hdll/sky130_fd_sc_hdll__einvp_1/TE-Z three_state_disable | 2 | 13 | none | - | 5 | 25 | 0.94 | cell_rise, 0.02241 |

Made by `bin/mazarc characterise -cells o2bb2ai_1,mux2i_1,xnor2_1,nand3b_4,einvp_1,inv_8 -corner ss_n40C_1v44` in 595 s of wall time.

| figure | ee9c124, 2026-12-20 | fdcc567, 2026-12-21 | this run |
|---|---|---|---|
| wall time (s) | 1046 | 1155 | 595 |
| CPU time of the decks that ran, ngspice on one thread each (s) | 7107 | 7890 | 2768 |
| decks | 217 | 217 | 77 |
| transient points simulated (delay, three-state and turn-off decks) | 27382 | 27382 | 16296 |
| grid entries (states x slews x loads of every arc row) | 7404 | 7404 | 4814 |
| transient points per grid entry | 3.70 | 3.70 | 3.39 |
| CPU per grid entry (s) | 0.960 | 1.066 | 0.575 |
| cost per transient point, fitted over the delay decks (s) | 0.204 | 0.235 | 0.151 |
| model load a deck, fitted (s) | 6.60 | 8.20 | 3.92 |
| share of the CPU time spent loading models | 20.2% | 22.5% | 10.9% |

The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds. A three-state arc (named with its timing type) has a grid of its own on the same base axes, judged on the slowest state of each output edge, which its one timing group holds. A disable arc is timed by the driver's turn-off current over the slew alone, so it has no load axis.

## Disable delays beside the kit's

| library | cell | arc | table | slew (ns) | Mazarc (ps) | kit, least load (ps) | kit, largest load (ps) | Mazarc / kit, least load |
|---|---|---|---|---|---|---|---|---|
| hd | einvp_1 | TE-Z | cell_rise | 0.01 | 14.1 | 20.8 | 20.8 | 0.68 |
| hd | einvp_1 | TE-Z | cell_rise | 0.02817 | 10.8 | 23.6 | 23.6 | 0.46 |
| hd | einvp_1 | TE-Z | cell_rise | 0.07937 | -5.1 | 2.7 | 2.9 | -1.87 |
| hd | einvp_1 | TE-Z | cell_rise | 0.2236 | -37.2 | -38.5 | -38.5 | 0.97 |
| hd | einvp_1 | TE-Z | cell_rise | 0.63 | -125.1 | -141.0 | -134.6 | 0.89 |
| hd | einvp_1 | TE-Z | cell_rise | 1.775 | outside the table | -437.9 | -435.4 | - |
| hd | einvp_1 | TE-Z | cell_rise | 5 | outside the table | -1368.9 | -1248.4 | - |
| hd | einvp_1 | TE-Z | cell_fall | 0.01 | 159.6 | 268.1 | 272.8 | 0.60 |
| hd | einvp_1 | TE-Z | cell_fall | 0.02817 | 168.6 | 270.8 | 275.4 | 0.62 |
| hd | einvp_1 | TE-Z | cell_fall | 0.07937 | 199.6 | 302.2 | 306.8 | 0.66 |
| hd | einvp_1 | TE-Z | cell_fall | 0.2236 | 291.6 | 401.7 | 404.6 | 0.73 |
| hd | einvp_1 | TE-Z | cell_fall | 0.63 | 542.3 | 667.1 | 667.8 | 0.81 |
| hd | einvp_1 | TE-Z | cell_fall | 1.775 | outside the table | 1284.9 | 1288.5 | - |
| hd | einvp_1 | TE-Z | cell_fall | 5 | outside the table | 2699.7 | 2726.6 | - |
| hdll | einvp_1 | TE-Z | cell_rise | 0.01 | 15.1 | 23.3 | 24.6 | 0.65 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.02817 | 12.4 | 22.7 | 25.7 | 0.55 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.07937 | -6.7 | 6.5 | 14.7 | -1.02 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.2236 | -44.1 | -26.3 | -20.6 | 1.68 |
| hdll | einvp_1 | TE-Z | cell_rise | 0.63 | -146.1 | -117.7 | -100.3 | 1.24 |
| hdll | einvp_1 | TE-Z | cell_rise | 1.775 | outside the table | -376.7 | -325.5 | - |
| hdll | einvp_1 | TE-Z | cell_rise | 5 | outside the table | -1028.2 | -964.8 | - |
| hdll | einvp_1 | TE-Z | cell_fall | 0.01 | 140.0 | 248.6 | 250.2 | 0.56 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.02817 | 149.6 | 258.2 | 258.2 | 0.58 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.07937 | 179.9 | 267.8 | 280.3 | 0.67 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.2236 | 268.5 | 351.0 | 351.1 | 0.77 |
| hdll | einvp_1 | TE-Z | cell_fall | 0.63 | 498.2 | 543.1 | 546.6 | 0.92 |
| hdll | einvp_1 | TE-Z | cell_fall | 1.775 | outside the table | 1034.2 | 1039.4 | - |
| hdll | einvp_1 | TE-Z | cell_fall | 5 | outside the table | 2154.9 | 2155.0 | - |

A cell_rise of a disable arc is a low output released, and a cell_fall a high one. Mazarc's value is read from its table by linear interpolation in the slew.

## Leakage at ss_n40C_1v44

| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |
|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 0.07216 | 0.1117 | 0.65 | 0.12% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 0.2192 | 0.2369 | 0.93 | 0.07% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 0.1602 | 0.1295 | 1.24 | 0.04% |
| hd | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 0.2192 | 0.2367 | 0.93 | 0.06% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 0.101 | 0.1448 | 0.70 | 0.10% |
| hd | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 0.248 | 0.2437 | 1.02 | 0.07% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 0.189 | 0.1363 | 1.39 | 0.05% |
| hd | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 0.248 | 0.2434 | 1.02 | 0.06% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 0.07215 | 0.1166 | 0.62 | 0.10% |
| hd | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 0.2192 | 0.2426 | 0.90 | 0.10% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 0.1602 | 0.1352 | 1.18 | 0.04% |
| hd | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 0.2192 | 0.2424 | 0.90 | 0.06% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 0.2192 | 8.529 | 0.03 | 0.07% |
| hd | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 0.2192 | 0.2433 | 0.90 | 0.05% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 0.2192 | 0.2433 | 0.90 | 0.08% |
| hd | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 0.2192 | 0.2433 | 0.90 | 0.08% |
| hd | mux2i_1 | !A0&!A1&!S | 0.04339 | 0.01682 | 2.58 | 0.19% |
| hd | mux2i_1 | !A0&!A1&S | 0.1313 | 0.1377 | 0.95 | 0.14% |
| hd | mux2i_1 | !A0&A1&!S | 0.0722 | 0.02334 | 3.09 | 0.15% |
| hd | mux2i_1 | !A0&A1&S | 0.2479 | 0.2547 | 0.97 | 0.09% |
| hd | mux2i_1 | A0&!A1&!S | 0.16 | 0.1331 | 1.20 | 0.02% |
| hd | mux2i_1 | A0&!A1&S | 0.1601 | 0.1442 | 1.11 | 0.15% |
| hd | mux2i_1 | A0&A1&!S | 0.2191 | 0.2405 | 0.91 | 0.02% |
| hd | mux2i_1 | A0&A1&S | 0.307 | 0.3604 | 0.85 | 0.04% |
| hd | xnor2_1 | !A&!B | 0.07217 | 0.1096 | 0.66 | 0.14% |
| hd | xnor2_1 | !A&B | 0.2479 | 0.2457 | 1.01 | 0.05% |
| hd | xnor2_1 | A&!B | 0.1601 | 0.1349 | 1.19 | 0.06% |
| hd | xnor2_1 | A&B | 0.2192 | 0.2428 | 0.90 | 0.09% |
| hd | nand3b_4 | !A_N&!B&!C | 0.1872 | 25.06 | 0.01 | 0.07% |
| hd | nand3b_4 | !A_N&!B&C | 0.1872 | 0.2651 | 0.71 | 0.09% |
| hd | nand3b_4 | !A_N&B&!C | 0.3025 | 0.4157 | 0.73 | 0.01% |
| hd | nand3b_4 | !A_N&B&C | 1.243 | 1.406 | 0.88 | 0.03% |
| hd | nand3b_4 | A_N&!B&!C | 0.1599 | 12.6 | 0.01 | 0.19% |
| hd | nand3b_4 | A_N&!B&C | 0.16 | 12.6 | 0.01 | 0.15% |
| hd | nand3b_4 | A_N&B&!C | 0.16 | 0.1426 | 1.12 | 0.10% |
| hd | nand3b_4 | A_N&B&C | 0.16 | 0.1795 | 0.89 | 0.12% |
| hd | einvp_1 | !A&!TE | 0.0289 | 0.03985 | 0.73 | 0.05% |
| hd | einvp_1 | !A&TE | 0.2323 | 0.01515 | 15.33 | 0.01% |
| hd | einvp_1 | A&!TE | 0.057 | 0.04051 | 1.41 | 0.09% |
| hd | einvp_1 | A&TE | 0.3202 | 0.1245 | 2.57 | 0.00% |
| hd | inv_8 | !A | 0.1157 | 0.1004 | 1.15 | 0.13% |
| hd | inv_8 | A | 0.8188 | 0.9336 | 0.88 | 0.04% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&!B2 | 0.07206 | none shipped | - | 0.12% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&!B1&B2 | 0.06361 | none shipped | - | 0.19% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&!B2 | 0.08228 | none shipped | - | 0.08% |
| hdll | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 0.06348 | none shipped | - | 0.03% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&!B2 | 0.1009 | none shipped | - | 0.11% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&!B1&B2 | 0.09244 | none shipped | - | 0.17% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&!B2 | 0.1111 | none shipped | - | 0.09% |
| hdll | o2bb2ai_1 | !A1_N&A2_N&B1&B2 | 0.09243 | none shipped | - | 0.15% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&!B2 | 0.07205 | none shipped | - | 0.11% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&!B1&B2 | 0.06361 | none shipped | - | 0.20% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&!B2 | 0.08228 | none shipped | - | 0.09% |
| hdll | o2bb2ai_1 | A1_N&!A2_N&B1&B2 | 0.06361 | none shipped | - | 0.18% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&!B2 | 0.06356 | none shipped | - | 0.10% |
| hdll | o2bb2ai_1 | A1_N&A2_N&!B1&B2 | 0.06358 | none shipped | - | 0.14% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&!B2 | 0.06356 | none shipped | - | 0.06% |
| hdll | o2bb2ai_1 | A1_N&A2_N&B1&B2 | 0.06357 | none shipped | - | 0.10% |
| hdll | mux2i_1 | !A0&!A1&!S | 0.04326 | none shipped | - | 0.16% |
| hdll | mux2i_1 | !A0&!A1&S | 0.05343 | none shipped | - | 0.22% |
| hdll | mux2i_1 | !A0&A1&!S | 0.07209 | none shipped | - | 0.16% |
| hdll | mux2i_1 | !A0&A1&S | 0.09247 | none shipped | - | 0.34% |
| hdll | mux2i_1 | A0&!A1&!S | 0.08223 | none shipped | - | 0.09% |
| hdll | mux2i_1 | A0&!A1&S | 0.08225 | none shipped | - | 0.15% |
| hdll | mux2i_1 | A0&A1&!S | 0.06369 | none shipped | - | 0.41% |
| hdll | mux2i_1 | A0&A1&S | 0.07378 | none shipped | - | 0.31% |
| hdll | xnor2_1 | !A&!B | 0.07206 | none shipped | - | 0.12% |
| hdll | xnor2_1 | !A&B | 0.09244 | none shipped | - | 0.13% |
| hdll | xnor2_1 | A&!B | 0.08228 | none shipped | - | 0.07% |
| hdll | xnor2_1 | A&B | 0.0636 | none shipped | - | 0.21% |
| hdll | nand3b_4 | !A_N&!B&!C | 0.187 | none shipped | - | 0.15% |
| hdll | nand3b_4 | !A_N&!B&C | 0.1871 | none shipped | - | 0.12% |
| hdll | nand3b_4 | !A_N&B&!C | 0.3024 | none shipped | - | 0.11% |
| hdll | nand3b_4 | !A_N&B&C | 0.309 | none shipped | - | 0.06% |
| hdll | nand3b_4 | A_N&!B&!C | 0.08179 | none shipped | - | 0.17% |
| hdll | nand3b_4 | A_N&!B&C | 0.08178 | none shipped | - | 0.17% |
| hdll | nand3b_4 | A_N&B&!C | 0.08178 | none shipped | - | 0.16% |
| hdll | nand3b_4 | A_N&B&C | 0.08191 | none shipped | - | 0.01% |
| hdll | einvp_1 | !A&!TE | 0.02886 | none shipped | - | 0.14% |
| hdll | einvp_1 | !A&TE | 0.1843 | none shipped | - | 0.04% |
| hdll | einvp_1 | A&!TE | 0.03724 | none shipped | - | 0.29% |
| hdll | einvp_1 | A&TE | 0.1944 | none shipped | - | 0.03% |
| hdll | inv_8 | !A | 0.1153 | none shipped | - | 0.11% |
| hdll | inv_8 | A | 0.1967 | none shipped | - | 0.10% |

Leakage is the power drawn from VPWR and VPB at DC, solved at gmin 1e-17 S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing; where that cell holds no leakage_power group (the hdll Liberty of ss_n40C_1v44 gives every cell a cell_leakage_power of 0 and no states), the row says none shipped.
