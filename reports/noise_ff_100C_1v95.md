# Noise figures of the twins at ff_100C_1v95

| cell | arc | when | sense | hd Vm at 1.8 V | hd NML at 1.8 V | hd NMH at 1.8 V | hdll Vm at 1.8 V | hdll NML at 1.8 V | hdll NMH at 1.8 V | Vm hdll - hd at 1.8 V | hd Vm at 0.6 V | hd NML at 0.6 V | hd NMH at 0.6 V | hdll Vm at 0.6 V | hdll NML at 0.6 V | hdll NMH at 0.6 V | Vm hdll - hd at 0.6 V | worst playback error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand3b_4 | A_N to Y | B&C | positive_unate | 829.76 | 784.00 | 931.71 | 837.73 | 810.32 | 935.44 | 7.97 | 326.62 | 312.49 | 260.01 | 343.17 | 334.24 | 248.00 | 16.55 | -0.04 |
| nand3b_4 | B to Y | !A_N&C | negative_unate | 860.93 | 604.45 | 734.81 | 862.32 | 658.98 | 760.49 | 1.40 | 333.14 | 276.29 | 198.67 | 351.56 | 306.91 | 190.78 | 18.42 | -0.03 |
| nand3b_4 | C to Y | !A_N&B | negative_unate | 843.28 | 584.02 | 756.59 | 848.40 | 642.66 | 776.97 | 5.12 | 334.59 | 278.46 | 198.76 | 353.18 | 309.20 | 190.87 | 18.59 | -0.04 |
| einvp_1 | A to Z | TE | negative_unate | 826.95 | 558.59 | 785.32 | 831.95 | 606.35 | 800.05 | 4.99 | 326.66 | 261.64 | 199.17 | 343.39 | 290.96 | 191.22 | 16.73 | -0.04 |
| inv_8 | A to Y | (none) | negative_unate | 833.91 | 577.94 | 778.72 | 840.03 | 624.88 | 794.31 | 6.12 | 326.71 | 261.96 | 199.40 | 343.24 | 291.02 | 191.60 | 16.53 | -0.04 |

Made by `bin/mazarc vm -corner ff_100C_1v95`. Figures are in mV, read from the side models of both libraries at each supply.

Vm differs by no more than 50.00 mV between the twins on any arc state.
