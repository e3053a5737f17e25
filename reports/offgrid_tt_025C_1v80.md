# Delay and slew at unseen points, tt_025C_1v80

| library | cell | arc | when | table | slew (ns) | load (pF) | Liberty (ps) | ngspice (ps) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | inv_8 | A to Y | (default) | cell_rise | 1.427 | 0.05412 | 461.66 | 466.58 | -4.92 | pass |
| hd | inv_8 | A to Y | (default) | rise_transition | 0.04799 | 0.01077 | 23.49 | 22.83 | 0.65 | pass |
| hd | inv_8 | A to Y | (default) | cell_fall | 1.427 | 0.05412 | 119.24 | 123.07 | -3.83 | pass |
| hd | inv_8 | A to Y | (default) | fall_transition | 1.427 | 0.05412 | 218.22 | 221.47 | -3.25 | pass |
| hdll | inv_8 | A to Y | (default) | cell_rise | 1.427 | 0.05662 | 455.09 | 460.73 | -5.64 | pass |
| hdll | inv_8 | A to Y | (default) | rise_transition | 1.427 | 0.05662 | 284.80 | 289.74 | -4.94 | pass |
| hdll | inv_8 | A to Y | (default) | cell_fall | 1.427 | 0.05662 | 175.71 | 179.59 | -3.89 | pass |
| hdll | inv_8 | A to Y | (default) | fall_transition | 1.427 | 0.05662 | 221.07 | 224.21 | -3.14 | pass |

Made by `bin/mazarc offgrid -cells inv_8 -corner tt_025C_1v80`. Each row is the worst of 8 fixed positions (tests/cases/offgrid_points.tcl) and one point at 0.3 of the last interval of both axes. A position picks an interval of each axis by its share of the intervals and a fraction inside it. In both axes of the written grid every point lies between 0.2 and 0.8 of its interval and outside 0.45 to 0.55, where the fit simulated the midpoint. The bound is 5% or 2 ps, whichever is larger, on every point, and 0 of 72 points miss it.
