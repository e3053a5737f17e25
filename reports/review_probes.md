# Review probes

| cell, arc | input held | Y at VPWR 1.0 V | VPWR where Y crosses VPWR/2 | VPWR where Y crosses 0.5 V | Y at VPWR 3.0 V |
|---|---|---|---|---|---|
| hd nand3b_4, A_N to Y (B, C at 1.0 V) | A_N at 1.0 V | high, 1.000 V | none up to 3.0 V (Y/VPWR least 0.978, at 2.417 V) | none | 2.961 V |
| hd nand3b_4, A_N to Y (B, C at 1.0 V) | A_N at 0 | low, 39 nV | 2.032 V | 1.993 V | 2.959 V |
| hd inv_8, A to Y | A at 1.0 V | low, 4 nV | 2.340 V | 2.229 V | 2.702 V |
| hd inv_8, A to Y | A at 0 | high, 1.000 V | none (Y equals VPWR) | none | 3.000 V |

The figures were made from the repository root by

    OMP_NUM_THREADS=1 ngspice -b tests/cases/review/vmp_nand3b_4.sp
    OMP_NUM_THREADS=1 ngspice -b tests/cases/review/vmp_inv_8.sp

with ngspice 45 at tt and 25 C. Each deck holds two copies of the kit's subcircuit (tests/fixtures/review/), one per input level, on a shared VPWR and VPB that is swept from 1.0 V to 3.0 V in 1 mV steps, with VGND and VNB at 0. A crossing that does not occur shows in the log as a failed `half_vpwr_*` or `half_vdd_*` measure. Each run takes about 7 s on one core.

The plan raises VPWR with the related input at Vdd. That finds the low-output flip of inv_8, but on nand3b_4 it holds Y high and finds no flip, and the low output of this positive arc flips at 2.032 V only with A_N at 0, so the second-review case on V_mp holds. The reference work places the flip at Vout = Vdd/2 of the nominal supply (Characterizing the Behavior of a Probabilistic CMOS Switch Through Analytical Models and Its Verification Through Simulations, Section 5.2.1), which is the 0.5 V column, and the choice against VPWR/2 moves the flip by 39 mV on nand3b_4 and by 111 mV on inv_8, so the rule must name its threshold.

No simulation was run for the second-review case on the p grid, because the side model and p tables are not built. The Vdd axis of the p tables starts at 0.3 V in 0.1 V steps, so its last point at or below 1.95 V is 0.3 V + 16 x 0.1 V = 1.9 V, and a lookup at the own supply of ff_100C_1v95 falls outside the grid.
