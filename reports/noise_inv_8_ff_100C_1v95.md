# Noise margins and Vm of inv_8 at ff_100C_1v95

## A to Y (negative_unate)

| Vdd (V) | hd Vm (mV) | hd VIL (mV) | hd VIH (mV) | hd NML (mV) | hd NMH (mV) | hd V_mp low (mV) | hd V_mp high (mV) | hdll Vm (mV) | hdll VIL (mV) | hdll VIH (mV) | hdll NML (mV) | hdll NMH (mV) | hdll V_mp low (mV) | hdll V_mp high (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 172.45 | 143.11 | 209.51 | 123.48 | 70.95 | 220.00 | no flip | 194.10 | 171.29 | 227.16 | 152.42 | 53.71 | 194.89 | no flip |
| 0.35 | 198.61 | 166.56 | 238.55 | 146.91 | 91.85 | 265.82 | no flip | 219.54 | 194.93 | 254.48 | 176.00 | 76.30 | 244.63 | no flip |
| 0.4 | 224.65 | 190.05 | 267.34 | 170.33 | 112.93 | 314.73 | no flip | 244.78 | 218.54 | 281.62 | 199.53 | 99.01 | 297.95 | no flip |
| 0.45 | 250.53 | 213.46 | 295.88 | 193.64 | 134.21 | 367.63 | no flip | 269.83 | 242.06 | 308.56 | 222.91 | 121.84 | 355.91 | no flip |
| 0.5 | 276.20 | 236.73 | 324.15 | 216.76 | 155.69 | 424.69 | no flip | 294.63 | 265.33 | 335.25 | 246.01 | 144.86 | 418.67 | no flip |
| 0.55 | 301.62 | 259.74 | 352.12 | 239.56 | 177.41 | 484.85 | no flip | 319.12 | 288.30 | 361.67 | 268.75 | 168.10 | 484.16 | no flip |
| 0.6 | 326.71 | 282.41 | 379.75 | 261.96 | 199.40 | 546.52 | no flip | 343.24 | 310.84 | 387.74 | 291.02 | 191.60 | 550.21 | no flip |
| 0.65 | 351.41 | 304.66 | 406.99 | 283.85 | 221.71 | 609.48 | no flip | 366.92 | 332.88 | 413.42 | 312.72 | 215.45 | 616.02 | no flip |
| 0.7 | 375.68 | 326.41 | 433.80 | 305.16 | 244.38 | 674.96 | no flip | 390.11 | 354.37 | 438.65 | 333.79 | 239.69 | 683.46 | no flip |
| 0.75 | 399.47 | 347.64 | 460.14 | 325.87 | 267.47 | 744.60 | no flip | 412.81 | 375.31 | 463.40 | 354.25 | 264.38 | 754.42 | no flip |
| 0.8 | 422.79 | 368.38 | 485.98 | 345.97 | 291.00 | 818.96 | no flip | 435.02 | 395.74 | 487.65 | 374.13 | 289.52 | 829.67 | no flip |
| 0.85 | 445.67 | 388.66 | 511.33 | 365.52 | 314.93 | 897.00 | no flip | 456.81 | 415.74 | 511.41 | 393.53 | 315.10 | 907.85 | no flip |
| 0.9 | 468.16 | 408.56 | 536.20 | 384.60 | 339.24 | 977.50 | no flip | 478.27 | 435.41 | 534.73 | 412.55 | 341.03 | 986.71 | no flip |
| 0.95 | 490.35 | 428.17 | 560.67 | 403.26 | 363.81 | 1059.13 | no flip | 499.51 | 454.84 | 557.69 | 431.30 | 367.18 | 1064.10 | no flip |
| 1.0 | 512.34 | 447.50 | 585.02 | 421.77 | 388.31 | 1141.19 | no flip | 520.63 | 474.08 | 580.38 | 449.81 | 393.42 | 1138.76 | no flip |
| 1.05 | 534.19 | 466.55 | 608.65 | 439.33 | 413.31 | 1223.46 | no flip | 541.73 | 493.10 | 602.92 | 468.04 | 419.60 | 1210.26 | no flip |
| 1.1 | 555.96 | 485.24 | 632.38 | 456.59 | 437.97 | 1306.03 | no flip | 562.86 | 511.84 | 625.63 | 486.15 | 445.34 | 1278.67 | no flip |
| 1.15 | 577.65 | 503.44 | 656.01 | 473.10 | 462.49 | 1389.13 | no flip | 584.01 | 530.17 | 647.87 | 503.21 | 471.29 | 1344.36 | no flip |
| 1.2 | 599.23 | 521.05 | 679.63 | 488.67 | 486.78 | 1473.01 | no flip | 605.15 | 547.93 | 670.38 | 519.72 | 496.72 | 1407.78 | no flip |
| 1.25 | 620.64 | 537.91 | 703.23 | 503.10 | 510.90 | 1558.00 | no flip | 626.23 | 564.99 | 692.98 | 535.27 | 521.84 | 1469.33 | no flip |
| 1.3 | 641.80 | 553.94 | 726.83 | 516.24 | 534.87 | 1644.33 | no flip | 647.14 | 581.21 | 715.65 | 549.67 | 546.72 | 1529.33 | no flip |
| 1.35 | 662.66 | 569.07 | 750.42 | 527.99 | 558.75 | 1732.29 | no flip | 667.82 | 596.53 | 738.37 | 562.77 | 571.43 | 1588.11 | no flip |
| 1.4 | 683.15 | 583.28 | 773.96 | 538.31 | 582.63 | 1822.07 | no flip | 688.19 | 610.92 | 761.10 | 574.50 | 596.05 | 1645.96 | no flip |
| 1.45 | 703.24 | 596.61 | 797.42 | 547.23 | 606.56 | 1913.89 | no flip | 708.22 | 624.38 | 783.82 | 584.84 | 620.66 | 1703.15 | no flip |
| 1.5 | 722.93 | 609.10 | 820.75 | 554.80 | 630.62 | 2007.96 | no flip | 727.89 | 636.97 | 806.50 | 593.85 | 645.31 | 1759.90 | no flip |
| 1.55 | 742.22 | 620.81 | 843.92 | 561.12 | 654.86 | 2104.48 | no flip | 747.21 | 648.74 | 829.12 | 601.58 | 670.02 | 1816.40 | no flip |
| 1.6 | 761.15 | 631.82 | 866.93 | 566.31 | 679.27 | 2203.66 | no flip | 766.21 | 659.78 | 851.71 | 608.15 | 694.81 | 1872.89 | no flip |
| 1.65 | 779.74 | 642.22 | 889.77 | 570.47 | 703.87 | 2305.73 | no flip | 784.94 | 670.17 | 874.24 | 613.65 | 719.67 | 1929.53 | no flip |
| 1.7 | 798.03 | 652.06 | 912.44 | 573.73 | 728.65 | 2410.93 | no flip | 803.45 | 679.98 | 896.76 | 618.20 | 744.56 | 1986.44 | no flip |
| 1.75 | 816.08 | 661.41 | 934.93 | 576.18 | 753.62 | 2519.53 | no flip | 821.79 | 689.27 | 919.30 | 621.91 | 769.45 | 2043.94 | no flip |
| 1.8 | 833.91 | 670.34 | 957.28 | 577.94 | 778.72 | 2631.83 | no flip | 840.03 | 698.10 | 941.87 | 624.88 | 794.31 | 2102.23 | no flip |
| 1.85 | 851.56 | 678.87 | 979.47 | 579.08 | 803.97 | 2748.20 | no flip | 858.21 | 706.54 | 964.52 | 627.19 | 819.09 | 2161.52 | no flip |
| 1.9 | 869.06 | 687.06 | 1001.53 | 579.67 | 829.33 | 2869.06 | no flip | 876.39 | 714.61 | 987.27 | 628.92 | 843.76 | 2222.07 | no flip |
| 1.95 | 886.45 | 694.93 | 1023.45 | 579.78 | 854.81 | 2994.87 | no flip | 894.61 | 722.36 | 1010.15 | 630.13 | 868.29 | 2284.15 | no flip |

## Vm playback

| library | arc | when | Vdd (V) | side model (mV) | bisection (mV) | error (mV) | result |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | 0.512 | 282.30 | 282.33 | -0.03 | pass |
| hd | A to Y | (none) | 1.137 | 572.01 | 572.02 | -0.01 | pass |
| hd | A to Y | (none) | 1.537 | 737.21 | 737.25 | -0.04 | pass |
| hd | A to Y | (none) | 1.923 | 877.06 | 877.07 | -0.01 | pass |
| hdll | A to Y | (none) | 0.512 | 300.51 | 300.54 | -0.03 | pass |
| hdll | A to Y | (none) | 1.137 | 578.51 | 578.51 | -0.00 | pass |
| hdll | A to Y | (none) | 1.537 | 742.18 | 742.22 | -0.04 | pass |
| hdll | A to Y | (none) | 1.923 | 884.77 | 884.77 | 0.01 | pass |

The worst hd error is -0.04 mV, on A to Y at 1.537 V. The worst hdll error is -0.04 mV, on A to Y at 1.537 V.

## p read-back

| library | arc | when | table | points | worst error | at Vdd, sigma, sigma_p (V) | result |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | p_thermal | 16 | -0.00428 | 0.512, 0.125, 0.55 | pass |
| hd | A to Y | (none) | p_supply | 16 | 0.00092 | 0.512, 0.125, 0.55 | pass |
| hdll | A to Y | (none) | p_thermal | 16 | -0.00372 | 0.512, 0.125, 0.55 | pass |
| hdll | A to Y | (none) | p_supply | 16 | 0.00090 | 0.512, 0.125, 0.55 | pass |

## p table grids

| library | arc | when | table | grid | worst centre error | at Vdd, sigma, sigma_p (V) | centres on a crossing range |
|---|---|---|---|---|---|---|---|
| hd | A to Y | (none) | p_thermal | 34 x 17 | -0.00443 | 0.525, 0.125 | 0 |
| hd | A to Y | (none) | p_supply | 34 x 20 x 13 | 0.00443 | 0.325, 0.05625, 0.25 | 0 |
| hdll | A to Y | (none) | p_thermal | 34 x 17 | -0.00393 | 0.525, 0.125 | 0 |
| hdll | A to Y | (none) | p_supply | 34 x 20 x 13 | 0.00467 | 0.325, 0.05625, 0.25 | 0 |

The p tables start from the Vdd axis of the Vm tables, sigma in 50 mV steps and sigma_p in 0.1 V steps, and each round splits at its midpoint every interval that holds a cell centre more than 0.005 from the formula, along the axes that carry the miss, until linear interpolation holds at every centre. A centre between two supplies whose output crosses Vm unequally often is judged against both ends of its crossing range, and that Vdd interval is not split.

Made by `bin/mazarc vm -corner ff_100C_1v95` from the side models of `bin/mazarc noise`. VIL and VIH are the unity-gain points of a DC sweep of the related pin in 1 mV steps, Vm is the crossing of Vout and Vin between them, NML is VIL - VOL and NMH is VOH - VIH. V_mp is the rise of VPWR and the n-well above the nominal Vdd at which the output leaves its state, read against Vm, with the related pin low or high and the side inputs at their nominal levels, searched up to 3 V. An output that comes back and flips again keeps those later crossings in the side model (vmp_return and vmp_again). The playback solves Vm again by a bisection between VIL and VIH at supplies off the 50 mV grid, and each point must agree with the side model within 15 mV. The p read-back reads both p tables at the same supplies and at sigma, sigma_p of (0.125, 0.55), (0.325, 0.15), (0.575, 0.35) and (0.775, 0.75) V, and each must agree within 0.03 with p computed afresh from the side model's own Vm and crossings.
