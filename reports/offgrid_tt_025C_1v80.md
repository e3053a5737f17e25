# Delay and slew at unseen points, tt_025C_1v80

| library | cell | arc | when | table | slew (ns) | load (pF) | Liberty (ps) | ngspice (ps) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | inv_8 | A to Y | (default) | cell_rise | 1.065 | 0.0706 | 431.23 | 435.05 | -3.82 | pass |
| hd | inv_8 | A to Y | (default) | rise_transition | 1.065 | 0.0706 | 265.10 | 268.49 | -3.38 | pass |
| hd | inv_8 | A to Y | (default) | cell_fall | 1.065 | 0.0706 | 154.26 | 157.13 | -2.88 | pass |
| hd | inv_8 | A to Y | (default) | fall_transition | 1.065 | 0.0706 | 198.93 | 201.57 | -2.64 | pass |
| hdll | inv_8 | A to Y | (default) | cell_rise | 1.065 | 0.07395 | 431.30 | 435.63 | -4.33 | pass |
| hdll | inv_8 | A to Y | (default) | rise_transition | 1.065 | 0.07395 | 265.19 | 268.97 | -3.78 | pass |
| hdll | inv_8 | A to Y | (default) | cell_fall | 1.065 | 0.07395 | 198.41 | 201.29 | -2.87 | pass |
| hdll | inv_8 | A to Y | (default) | fall_transition | 1.065 | 0.07395 | 202.51 | 204.83 | -2.33 | pass |

Made by `bin/mazarc offgrid -cells inv_8 -corner tt_025C_1v80`. Each row is the worst of 8 fixed positions (tests/cases/offgrid_points.tcl) and one point in the last interval of both axes, none of them a grid point or an interval midpoint that the fit simulated. The bound is 5% or 2 ps, whichever is larger, on every point; 0 of 72 points miss it.
