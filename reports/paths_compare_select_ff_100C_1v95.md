# Timed paths at ff_100C_1v95

| library | path | cells | case values | launch | output | OpenSTA (ns) | SDF read back (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.51022 | 0.51022 | 0.50845 | +0.35% |
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.60901 | 0.60901 | 0.59241 | +2.80% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.07251 | 0.07251 | 0.07320 | -0.95% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.14298 | 0.14298 | 0.14280 | +0.12% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.50278 | 0.50278 | 0.50098 | +0.36% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.60007 | 0.60007 | 0.58354 | +2.83% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.48123 | 0.48123 | 0.48369 | -0.51% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.59194 | 0.59194 | 0.56575 | +4.63% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.47357 | 0.47357 | 0.47602 | -0.52% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.58304 | 0.58304 | 0.55699 | +4.68% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.34586 | 0.34586 | 0.33852 | +2.17% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.44873 | 0.44873 | 0.43312 | +3.60% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.33801 | 0.33801 | 0.33032 | +2.33% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.44045 | 0.44045 | 0.42517 | +3.59% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.33415 | 0.33415 | 0.33339 | +0.23% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.38864 | 0.38864 | 0.38733 | +0.34% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.54853 | 0.54853 | 0.54837 | +0.03% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.65085 | 0.65085 | 0.63352 | +2.74% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.07931 | 0.07931 | 0.08015 | -1.05% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.14088 | 0.14088 | 0.14094 | -0.04% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.53933 | 0.53933 | 0.53925 | +0.02% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.64563 | 0.64563 | 0.62811 | +2.79% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.52173 | 0.52173 | 0.52980 | -1.52% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.62975 | 0.62975 | 0.60519 | +4.06% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.51192 | 0.51192 | 0.52029 | -1.61% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.62455 | 0.62455 | 0.59978 | +4.13% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.37108 | 0.37108 | 0.36526 | +1.59% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.46350 | 0.46350 | 0.44973 | +3.06% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.36152 | 0.36152 | 0.35538 | +1.73% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.45825 | 0.45825 | 0.44451 | +3.09% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.35436 | 0.35436 | 0.35630 | -0.55% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.41058 | 0.41058 | 0.40960 | +0.24% |

Made by `bin/mazarc paths -design yosys/compare_select.v -corner ff_100C_1v95` on compare_select.v. OpenSTA times each path with the other inputs held by set_case_analysis at the listed values, from an input transition of 0.1 ns to a load of 0.005 pF on every output, through the wires of the written SPEF (1.0 fF and 0.5 fF a load, 10.0 ohm to each load). ngspice runs the transistor netlists of the same cells with the same wires, a straight ramp of the same transition at the launching input and the same levels on the others. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay, and its bound is 10.0%. The SDF column is the arrival after OpenSTA wrote an SDF under the same case values and read it back on a fresh read of the netlist, with a bound of 0.5 ps.

| library | cells of the mapping | paths reported | paths timed | worst error | largest SDF difference |
|---|---|---|---|---|---|
| hd | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 125 | 8 | +4.68% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.002 ps |
| hdll | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 126 | 8 | +4.13% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.001 ps |

Reported paths that were not timed:

| library | path | reason |
|---|---|---|
| hd | en > bus_driver/TE-Z > bus | through a three-state enable pin |
| hdll | en > bus_driver/TE-Z > bus | through a three-state enable pin |
