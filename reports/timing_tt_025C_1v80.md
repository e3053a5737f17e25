# NLDM grids at tt_025C_1v80

| arc state | slews | loads | max load (pF) | rounds | simulated points | worst midpoint / bound | at (table, slew ns, load pF) |
|---|---|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__inv_8/A-Y | 14 | 16 | 1.143 | 3 | 837 | 1.21 (axis capped at 16 points) | cell_fall, 1.395, 0.06251 |
| hdll/sky130_fd_sc_hdll__inv_8/A-Y | 15 | 16 | 1.229 | 3 | 899 | 0.92 | cell_fall, 1.395, 0.0655 |

Made by `bin/mazarc characterise -cells inv_8 -corner tt_025C_1v80` in 94 s of wall time.

Cost per transient point: 0.102 s on one core (plan target 0.2 s), fitted over 41 delay decks of 1740 points in all that ran in this run, with 7.9 s of model load per deck.

The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round.
