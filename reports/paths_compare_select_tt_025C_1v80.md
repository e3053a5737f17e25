# Timed paths at tt_025C_1v80

| library | path | cells | case values | launch | output | OpenSTA (ns) | SDF read back (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.65110 | 0.65110 | 0.65529 | -0.64% |
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.80446 | 0.80446 | 0.78349 | +2.68% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.08833 | 0.08833 | 0.08892 | -0.67% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.19513 | 0.19513 | 0.19536 | -0.12% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.64294 | 0.64294 | 0.64785 | -0.76% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.79358 | 0.79358 | 0.77250 | +2.73% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.60918 | 0.60918 | 0.61817 | -1.45% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.77867 | 0.77867 | 0.74257 | +4.86% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.60086 | 0.60086 | 0.61067 | -1.61% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.76777 | 0.76777 | 0.73151 | +4.96% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.44069 | 0.44069 | 0.43544 | +1.21% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.58029 | 0.58029 | 0.56373 | +2.94% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.43209 | 0.43209 | 0.42742 | +1.09% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.56930 | 0.56930 | 0.55246 | +3.05% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.42919 | 0.42919 | 0.42961 | -0.10% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.49727 | 0.49727 | 0.49692 | +0.07% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.71766 | 0.71766 | 0.72015 | -0.35% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.86062 | 0.86062 | 0.83911 | +2.56% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.09682 | 0.09682 | 0.09699 | -0.18% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.19295 | 0.19295 | 0.19316 | -0.11% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.70759 | 0.70759 | 0.71071 | -0.44% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.84969 | 0.84969 | 0.82812 | +2.60% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.67500 | 0.67500 | 0.68446 | -1.38% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.83003 | 0.83003 | 0.79453 | +4.47% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 0.66473 | 0.66473 | 0.67491 | -1.51% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 0.81910 | 0.81910 | 0.78347 | +4.55% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.47528 | 0.47528 | 0.47198 | +0.70% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.61072 | 0.61072 | 0.59475 | +2.68% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.46450 | 0.46450 | 0.46193 | +0.56% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 0.59975 | 0.59975 | 0.58341 | +2.80% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 0.46230 | 0.46230 | 0.46599 | -0.79% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 0.53464 | 0.53464 | 0.53512 | -0.09% |

Made by `bin/mazarc paths -design yosys/compare_select.v -corner tt_025C_1v80` on compare_select.v. OpenSTA times each path with the other inputs held by set_case_analysis at the listed values, from an input transition of 0.1 ns to a load of 0.005 pF on every output, through the wires of the written SPEF (1.0 fF and 0.5 fF a load, 10.0 ohm to each load). ngspice runs the transistor netlists of the same cells with the same wires, a straight ramp of the same transition at the launching input and the same levels on the others. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay, and its bound is 10.0%. The SDF column is the arrival after OpenSTA wrote an SDF under the same case values and read it back on a fresh read of the netlist, with a bound of 0.5 ps.

| library | cells of the mapping | paths reported | paths timed | worst error | largest SDF difference |
|---|---|---|---|---|---|
| hd | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 125 | 8 | +4.96% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.002 ps |
| hdll | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 126 | 8 | +4.55% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.001 ps |

Reported paths that were not timed:

| library | path | reason |
|---|---|---|
| hd | en > bus_driver/TE-Z > bus | through a three-state enable pin |
| hdll | en > bus_driver/TE-Z > bus | through a three-state enable pin |
