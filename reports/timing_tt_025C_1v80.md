# NLDM grids at tt_025C_1v80

| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |
|---|---|---|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__inv_8/A-Y | 1 | 14 | 16 | 1.143 | 3 | 837 | 1.21 (axis capped at 16 points) | cell_fall, 1.395, 0.06251 |
| hdll/sky130_fd_sc_hdll__inv_8/A-Y | 1 | 15 | 16 | 1.229 | 3 | 899 | 0.92 | cell_fall, 1.395, 0.0655 |

Made by `bin/mazarc characterise -cells inv_8 -corner tt_025C_1v80` in 193 s of wall time.

Cost per transient point: 0.139 s on one core (plan target 0.2 s), fitted over 41 delay decks of 1740 points in all that ran in this run, with 13.0 s of model load per deck.

The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds.

## Leakage at tt_025C_1v80

| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |
|---|---|---|---|---|---|---|
| hd | inv_8 | !A | 1.774 | 3.821 | 0.46 | 0.03% |
| hd | inv_8 | A | 21.8 | 8.279 | 2.63 | 0.00% |
| hdll | inv_8 | !A | 0.7811 | 3.915 | 0.20 | 0.03% |
| hdll | inv_8 | A | 5.017 | 1.825 | 2.75 | 0.01% |

Leakage is the power drawn from VPWR and VPB at DC, solved at gmin 1e-17 S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing.
