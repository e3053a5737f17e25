# Noise margins and Vm of inv_8 at tt_025C_1v80

## A to Y (negative_unate)

| Vdd (V) | hd Vm (mV) | hd VIL (mV) | hd VIH (mV) | hd NML (mV) | hd NMH (mV) | hd V_mp low (mV) | hd V_mp high (mV) | hdll Vm (mV) | hdll VIL (mV) | hdll VIH (mV) | hdll NML (mV) | hdll NMH (mV) | hdll V_mp low (mV) | hdll V_mp high (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 115.03 | 62.82 | 151.69 | 37.54 | 125.44 | 348.17 | no flip | 151.14 | 115.03 | 191.96 | 90.90 | 86.88 | 272.99 | no flip |
| 0.35 | 137.62 | 94.40 | 171.08 | 72.56 | 158.92 | 395.16 | no flip | 176.80 | 145.22 | 212.62 | 124.55 | 118.74 | 320.62 | no flip |
| 0.4 | 161.70 | 123.57 | 193.26 | 104.55 | 188.87 | 444.13 | no flip | 202.50 | 173.40 | 235.43 | 155.22 | 147.64 | 369.80 | no flip |
| 0.45 | 186.60 | 150.89 | 217.49 | 133.73 | 216.02 | 496.64 | no flip | 228.19 | 200.15 | 259.90 | 183.56 | 174.20 | 422.55 | no flip |
| 0.5 | 211.91 | 177.03 | 242.99 | 160.97 | 241.31 | 554.92 | no flip | 253.85 | 226.00 | 285.42 | 210.33 | 199.23 | 481.62 | no flip |
| 0.55 | 237.39 | 202.45 | 269.24 | 187.00 | 265.48 | 620.10 | no flip | 279.45 | 251.26 | 311.48 | 236.09 | 223.42 | 548.41 | no flip |
| 0.6 | 262.92 | 227.46 | 295.82 | 212.31 | 289.07 | 689.06 | no flip | 304.93 | 276.14 | 337.78 | 261.20 | 247.17 | 620.33 | no flip |
| 0.65 | 288.41 | 252.16 | 322.53 | 237.14 | 312.38 | 756.90 | no flip | 330.26 | 300.67 | 364.12 | 285.80 | 270.75 | 691.67 | no flip |
| 0.7 | 313.78 | 276.56 | 349.21 | 261.56 | 335.61 | 821.59 | no flip | 355.34 | 324.83 | 390.37 | 309.93 | 294.31 | 759.30 | no flip |
| 0.75 | 338.97 | 300.66 | 375.77 | 285.59 | 358.87 | 884.52 | no flip | 380.09 | 348.51 | 416.39 | 333.48 | 318.02 | 824.06 | no flip |
| 0.8 | 363.88 | 324.33 | 402.12 | 309.14 | 382.27 | 948.60 | no flip | 404.40 | 371.60 | 442.08 | 356.38 | 341.98 | 889.70 | no flip |
| 0.85 | 388.41 | 347.49 | 428.17 | 332.09 | 405.89 | 1015.13 | no flip | 428.15 | 394.00 | 467.35 | 378.50 | 366.29 | 958.72 | no flip |
| 0.9 | 412.44 | 370.00 | 453.83 | 354.33 | 429.83 | 1083.69 | no flip | 451.23 | 415.56 | 492.06 | 399.70 | 391.15 | 1031.26 | no flip |
| 0.95 | 435.89 | 391.74 | 478.99 | 375.70 | 454.23 | 1152.83 | no flip | 473.58 | 436.31 | 516.13 | 420.01 | 416.63 | 1105.25 | no flip |
| 1.0 | 458.67 | 412.70 | 503.60 | 396.21 | 479.17 | 1221.41 | no flip | 495.20 | 456.32 | 539.53 | 439.50 | 442.83 | 1178.53 | no flip |
| 1.05 | 480.75 | 432.92 | 527.56 | 415.87 | 504.75 | 1288.86 | no flip | 516.18 | 475.71 | 562.22 | 458.33 | 469.76 | 1249.73 | no flip |
| 1.1 | 502.20 | 452.50 | 550.90 | 434.82 | 531.00 | 1355.09 | no flip | 536.65 | 494.70 | 584.33 | 476.72 | 497.28 | 1318.35 | no flip |
| 1.15 | 523.13 | 471.65 | 573.69 | 453.28 | 557.78 | 1420.41 | no flip | 556.80 | 513.48 | 605.99 | 494.89 | 525.23 | 1384.54 | no flip |
| 1.2 | 543.72 | 490.56 | 596.06 | 471.45 | 584.94 | 1484.96 | no flip | 576.82 | 532.23 | 627.42 | 513.02 | 553.32 | 1448.64 | no flip |
| 1.25 | 564.16 | 509.40 | 618.20 | 489.52 | 612.23 | 1549.27 | no flip | 596.86 | 551.05 | 648.76 | 531.20 | 581.35 | 1510.98 | no flip |
| 1.3 | 584.63 | 528.30 | 640.28 | 507.57 | 639.40 | 1613.56 | no flip | 617.08 | 569.99 | 670.21 | 549.43 | 609.04 | 1571.94 | no flip |
| 1.35 | 605.27 | 547.26 | 662.47 | 525.60 | 666.21 | 1678.28 | no flip | 637.57 | 588.98 | 691.87 | 567.63 | 636.22 | 1631.91 | no flip |
| 1.4 | 626.17 | 566.23 | 684.87 | 543.46 | 692.49 | 1743.69 | no flip | 658.37 | 607.87 | 713.85 | 585.57 | 662.72 | 1691.19 | no flip |
| 1.45 | 647.38 | 585.02 | 707.58 | 560.94 | 718.09 | 1810.21 | no flip | 679.48 | 626.44 | 736.18 | 602.96 | 688.50 | 1750.07 | no flip |
| 1.5 | 668.85 | 603.40 | 730.65 | 577.70 | 742.96 | 1878.16 | no flip | 700.80 | 644.43 | 758.86 | 619.49 | 713.57 | 1808.73 | no flip |
| 1.55 | 690.51 | 621.15 | 754.03 | 593.44 | 767.19 | 1947.67 | no flip | 722.22 | 661.61 | 782.12 | 635.09 | 737.76 | 1867.46 | no flip |
| 1.6 | 712.23 | 638.06 | 777.87 | 607.94 | 790.68 | 2019.14 | no flip | 743.57 | 677.84 | 805.14 | 648.80 | 761.97 | 1926.45 | no flip |
| 1.65 | 733.85 | 654.01 | 802.01 | 620.97 | 813.66 | 2092.87 | no flip | 764.71 | 693.02 | 828.67 | 661.23 | 785.53 | 1986.01 | no flip |
| 1.7 | 755.27 | 668.95 | 826.44 | 632.47 | 836.23 | 2169.31 | no flip | 785.54 | 707.16 | 852.32 | 672.09 | 808.89 | 2046.11 | no flip |
| 1.75 | 776.40 | 682.90 | 851.03 | 642.42 | 858.55 | 2248.84 | no flip | 806.02 | 720.33 | 876.03 | 681.44 | 832.16 | 2107.17 | no flip |
| 1.8 | 797.22 | 695.92 | 875.75 | 650.91 | 880.70 | 2332.01 | no flip | 826.13 | 732.60 | 899.75 | 689.38 | 855.42 | 2169.31 | no flip |
| 1.85 | 817.72 | 708.09 | 900.51 | 658.04 | 902.80 | 2419.47 | no flip | 845.91 | 744.08 | 923.43 | 696.04 | 878.73 | 2232.81 | no flip |
| 1.9 | 837.95 | 719.51 | 925.28 | 663.95 | 924.88 | 2512.00 | no flip | 865.42 | 754.88 | 947.08 | 701.59 | 902.07 | 2298.07 | no flip |
| 1.95 | 857.96 | 730.25 | 950.04 | 668.78 | 946.96 | 2610.60 | no flip | 884.72 | 765.07 | 970.71 | 706.17 | 925.43 | 2365.41 | no flip |

## Vm playback

| library | arc | when | Vdd (V) | side model (mV) | bisection (mV) | error (mV) | result |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | 0.512 | 218.03 | 218.02 | 0.01 | pass |
| hd | A to Y | (none) | 1.137 | 517.69 | 517.73 | -0.04 | pass |
| hd | A to Y | (none) | 1.537 | 684.88 | 684.88 | 0.01 | pass |
| hd | A to Y | (none) | 1.923 | 847.15 | 847.18 | -0.03 | pass |
| hdll | A to Y | (none) | 0.512 | 259.99 | 260.01 | -0.01 | pass |
| hdll | A to Y | (none) | 1.137 | 551.56 | 551.59 | -0.02 | pass |
| hdll | A to Y | (none) | 1.537 | 716.65 | 716.65 | -0.00 | pass |
| hdll | A to Y | (none) | 1.923 | 874.30 | 874.32 | -0.02 | pass |

The worst hd error is -0.04 mV, on A to Y at 1.137 V. The worst hdll error is -0.02 mV, on A to Y at 1.137 V.

## p read-back

| library | arc | when | table | points | worst error | at Vdd, sigma, sigma_p (V) | result |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | p_thermal | 16 | -0.00395 | 0.512, 0.125, 0.55 | pass |
| hd | A to Y | (none) | p_supply | 16 | 0.00065 | 0.512, 0.125, 0.55 | pass |
| hdll | A to Y | (none) | p_thermal | 16 | -0.00459 | 0.512, 0.125, 0.55 | pass |
| hdll | A to Y | (none) | p_supply | 16 | 0.00081 | 0.512, 0.125, 0.55 | pass |

## p table grids

| library | arc | when | table | grid | worst centre error | at Vdd, sigma, sigma_p (V) | centres on a crossing range |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | p_thermal | 34 x 17 | -0.00414 | 0.525, 0.125 | 0 |
| hd | A to Y | (none) | p_supply | 34 x 19 x 13 | -0.00321 | 0.475, 0.0875, 0.125 | 0 |
| hdll | A to Y | (none) | p_thermal | 34 x 17 | -0.00472 | 0.525, 0.125 | 0 |
| hdll | A to Y | (none) | p_supply | 34 x 20 x 13 | 0.00310 | 0.325, 0.05625, 0.25 | 0 |

The p tables start from the Vdd axis of the Vm tables, sigma in 50 mV steps and sigma_p in 0.1 V steps, and each round splits at its midpoint every interval that holds a cell centre more than 0.005 from the formula, along the axes that carry the miss, until linear interpolation holds at every centre. A centre between two supplies whose output crosses Vm unequally often is judged against both ends of its crossing range, and that Vdd interval is not split.

Made by `bin/mazarc vm -corner tt_025C_1v80` from the side models of `bin/mazarc noise`. VIL and VIH are the unity-gain points of a DC sweep of the related pin in 1 mV steps, Vm is the crossing of Vout and Vin between them, NML is VIL - VOL and NMH is VOH - VIH. V_mp is the rise of VPWR and the n-well above the nominal Vdd at which the output leaves its state, read against Vm, with the related pin low or high and the side inputs at their nominal levels, searched up to 3 V. An output that comes back and flips again keeps those later crossings in the side model (vmp_return and vmp_again). The playback solves Vm again by a bisection between VIL and VIH at supplies off the 50 mV grid, and each point must agree with the side model within 15 mV. The p read-back reads both p tables at the same supplies and at sigma, sigma_p of (0.125, 0.55), (0.325, 0.15), (0.575, 0.35) and (0.775, 0.75) V, and each must agree within 0.03 with p computed afresh from the side model's own Vm and crossings.
