# Timed paths at tt_025C_1v80

| library | path | cells | case values | launch | output | OpenSTA (ns) | SDF read back (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.65149 | 0.65149 | 0.65529 | -0.58% |
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.80387 | 0.80387 | 0.78349 | +2.60% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.08837 | 0.08837 | 0.08892 | -0.62% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.19526 | 0.19526 | 0.19536 | -0.05% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.64350 | 0.64350 | 0.64785 | -0.67% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.79318 | 0.79319 | 0.77250 | +2.68% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.60939 | 0.60939 | 0.61817 | -1.42% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.77876 | 0.77877 | 0.74257 | +4.87% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.60127 | 0.60127 | 0.61067 | -1.54% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.76807 | 0.76808 | 0.73151 | +5.00% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.43929 | 0.43930 | 0.43544 | +0.89% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.57994 | 0.57994 | 0.56373 | +2.88% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.43048 | 0.43048 | 0.42742 | +0.71% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.56923 | 0.56923 | 0.55246 | +3.03% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.42782 | 0.42782 | 0.42961 | -0.42% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.49693 | 0.49693 | 0.49692 | +0.00% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.71773 | 0.71774 | 0.72015 | -0.34% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.85999 | 0.85999 | 0.83911 | +2.49% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.09664 | 0.09664 | 0.09699 | -0.36% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.19296 | 0.19296 | 0.19316 | -0.11% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.70750 | 0.70750 | 0.71071 | -0.45% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.84926 | 0.84926 | 0.82812 | +2.55% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.67509 | 0.67509 | 0.68446 | -1.37% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.82978 | 0.82978 | 0.79453 | +4.44% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.66457 | 0.66457 | 0.67491 | -1.53% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.81905 | 0.81905 | 0.78347 | +4.54% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.47515 | 0.47515 | 0.47198 | +0.67% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.61036 | 0.61036 | 0.59475 | +2.62% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.46430 | 0.46430 | 0.46193 | +0.51% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.59951 | 0.59951 | 0.58341 | +2.76% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.46217 | 0.46217 | 0.46599 | -0.82% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.53433 | 0.53433 | 0.53512 | -0.15% |

Made by `bin/mazarc paths -design yosys/compare_select.v -corner tt_025C_1v80` on compare_select.v. OpenSTA times each path with the other inputs held by set_case_analysis at the listed values, from an input transition of 0.1 ns to a load of 0.005 pF on every output, through the wires of the written SPEF (1.0 fF and 0.5 fF a load, 10.0 ohm to each load). ngspice runs the transistor netlists of the same cells with the same wires, a straight ramp of the same transition at the launching input and the same levels on the others. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay, and its bound is 10.0%. The SDF column is the arrival after OpenSTA wrote an SDF under the same case values and read it back on a fresh read of the netlist, with a bound of 0.5 ps.

| library | cells of the mapping | paths reported | paths timed | worst error | largest SDF difference |
|---|---|---|---|---|---|
| hd | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 125 | 8 | +5.00% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.002 ps |
| hdll | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 126 | 8 | +4.54% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.001 ps |

Reported paths that were not timed:

| library | path | reason |
|---|---|---|
| hd | en > bus_driver/TE-Z > bus | through a three-state enable pin |
| hdll | en > bus_driver/TE-Z > bus | through a three-state enable pin |
