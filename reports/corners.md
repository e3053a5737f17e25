# Corners

## Median error against the kit's tables

| library | tt_025C_1v80 | ff_100C_1v95 | signoff verdict |
|---|---|---|---|
| hd | 10.56% | 10.61% | OPEN |
| hdll | 14.01% | left out of sign-off | OPEN |

The median error of delays and slews against the kit's tables of the same corner, from signoff's reference check of the full library (signoff/LIB_full.toml, figure kit_median_error_CORNER_plain_pct of build/signoff/LIB_full/report.json); the specification's bound for plain netlists is 25%. A corner left out of sign-off has a row LIB_full:liberty:CORNER/present in signoff/pending, which gives its reason and measured errors.

## Vm (mV)

| library | cell | arc | when | tt_025C_1v80 at 1.8 V | ff_100C_1v95 at 1.95 V | tt_025C_1v80 at 1 V | ff_100C_1v95 at 1 V |
|---|---|---|---|---|---|---|---|
| hd | inv_8 | A to Y | (none) | 797.2 | 886.4 | 458.7 | 512.3 |
| hd | xnor2_1 | A to Y | !B | 790.5 | 876.3 | 454.9 | 513.2 |
| hd | xnor2_1 | A to Y | B | 798.4 | 890.9 | 459.9 | 518.4 |
| hd | xnor2_1 | B to Y | !A | 786.5 | 855.8 | 459.8 | 516.7 |
| hd | xnor2_1 | B to Y | A | 803.6 | 918.2 | 458.7 | 512.9 |
| hdll | inv_8 | A to Y | (none) | 826.1 | 894.6 | 495.2 | 520.6 |
| hdll | xnor2_1 | A to Y | !B | 823.7 | 892.9 | 495.9 | 525.6 |
| hdll | xnor2_1 | A to Y | B | 828.0 | 899.2 | 498.3 | 527.3 |
| hdll | xnor2_1 | B to Y | !A | 816.7 | 865.2 | 498.2 | 526.2 |
| hdll | xnor2_1 | B to Y | A | 832.4 | 920.9 | 495.2 | 521.1 |

Vm of each arc state, read from the side model of its corner (made by `bin/mazarc noise -corner CORNER`, the supply axis 0.3 V to 1.95 V in 50 mV steps, read linearly between its points), at the corner's own supply and at 1 V, where the three corners differ by process and temperature alone.

Made by `bin/mazarc corners -corners tt_025C_1v80,ff_100C_1v95`.
