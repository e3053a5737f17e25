# Timed paths at ss_n40C_1v44

| library | path | cells | case values | launch | output | OpenSTA (ns) | SDF read back (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.84655 | 1.84655 | 1.83431 | +0.67% |
| hd | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 2.26109 | 2.26109 | 2.20360 | +2.61% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.13686 | 0.13685 | 0.13681 | +0.04% |
| hd | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.56915 | 0.56915 | 0.56874 | +0.07% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.83912 | 1.83912 | 1.82707 | +0.66% |
| hd | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 2.23481 | 2.23482 | 2.17679 | +2.67% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.73568 | 1.73568 | 1.72409 | +0.67% |
| hd | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 2.15804 | 2.15804 | 2.05062 | +5.24% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 1.72870 | 1.72870 | 1.71690 | +0.69% |
| hd | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 2.13178 | 2.13178 | 2.02377 | +5.34% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.10587 | 1.10587 | 1.10446 | +0.13% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.62942 | 1.62942 | 1.57626 | +3.37% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.09847 | 1.09847 | 1.09716 | +0.12% |
| hd | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.60320 | 1.60320 | 1.54903 | +3.50% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 1.13743 | 1.13743 | 1.13346 | +0.35% |
| hd | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 1.28020 | 1.28020 | 1.29345 | -1.02% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.66603 | 1.66603 | 1.65676 | +0.56% |
| hdll | a2 > _20_/A-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.95524 | 1.95524 | 1.91680 | +2.01% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | rise | fall | 0.15280 | 0.15280 | 0.15282 | -0.01% |
| hdll | s > _28_/B1-Y > hit | o2bb2ai_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 k=0 en=0 | fall | rise | 0.43677 | 0.43676 | 0.43680 | -0.01% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.65366 | 1.65366 | 1.64576 | +0.48% |
| hdll | b2 > _20_/B-Y > _21_/S-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.93080 | 1.93080 | 1.89166 | +2.07% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 1.57099 | 1.57099 | 1.56534 | +0.36% |
| hdll | a3 > _19_/A-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.85272 | 1.85272 | 1.78433 | +3.83% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | rise | fall | 1.55944 | 1.55944 | 1.55439 | +0.33% |
| hdll | b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, inv_8, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 s=0 k=1 en=1 | fall | rise | 1.82830 | 1.82830 | 1.75917 | +3.93% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.99876 | 0.99876 | 1.00357 | -0.48% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.37434 | 1.37434 | 1.34017 | +2.55% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | rise | fall | 0.98682 | 0.98681 | 0.99261 | -0.58% |
| hdll | b0 > _17_/B-Y > _18_/S-Y > _27_/A_N-Y > bus_driver/A-Z > bus | xnor2_1, mux2i_1, nand3b_4, einvp_1 | a0=0 a1=0 a2=0 a3=0 b1=0 b2=0 b3=0 s=0 k=1 en=1 | fall | rise | 1.35007 | 1.35007 | 1.31479 | +2.68% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | rise | fall | 1.00739 | 1.00739 | 1.01473 | -0.72% |
| hdll | a0 > _17_/A-Y > _18_/S-Y > _23_/A_N-Y > _24_/A-Y > eq | xnor2_1, mux2i_1, nand3b_4, inv_8 | a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0 s=0 k=0 en=0 | fall | rise | 1.14588 | 1.14588 | 1.15841 | -1.08% |

Made by `bin/mazarc paths -design yosys/compare_select.v -corner ss_n40C_1v44` on compare_select.v. OpenSTA times each path with the other inputs held by set_case_analysis at the listed values, from an input transition of 0.1 ns to a load of 0.005 pF on every output, through the wires of the written SPEF (1.0 fF and 0.5 fF a load, 10.0 ohm to each load). ngspice runs the transistor netlists of the same cells with the same wires, a straight ramp of the same transition at the launching input and the same levels on the others. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay, and its bound is 10.0%. The SDF column is the arrival after OpenSTA wrote an SDF under the same case values and read it back on a fresh read of the netlist, with a bound of 0.5 ps.

| library | cells of the mapping | paths reported | paths timed | worst error | largest SDF difference |
|---|---|---|---|---|---|
| hd | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 125 | 8 | +5.34% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.001 ps |
| hdll | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | 126 | 8 | +3.93% (b3 > _19_/B-Y > _21_/A1-Y > _22_/A-Y > _27_/B-Y > bus_driver/A-Z > bus, launch fall) | 0.002 ps |

Reported paths that were not timed:

| library | path | reason |
|---|---|---|
| hd | en > bus_driver/TE-Z > bus | through a three-state enable pin |
| hdll | en > bus_driver/TE-Z > bus | through a three-state enable pin |
