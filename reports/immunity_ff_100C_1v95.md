# Noise immunity at ff_100C_1v95

## Curves

Height of the smallest glitch on the related pin that carries the output across its 50% level, at the middle of the three starting loads (fanout 2 of the related pin).

| cell | arc | when | input | hd load (fF) | hd at 50 ps (mV) | hd at 200 ps (mV) | hd at 1000 ps (mV) | hdll load (fF) | hdll at 50 ps (mV) | hdll at 200 ps (mV) | hdll at 1000 ps (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 4.35 | below the axis (76.38 ps) | 964.8 | 893.8 | 4.74 | below the axis (75.46 ps) | 993.0 | 904.9 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 4.35 | below the axis (75.46 ps) | 1135.8 | 1061.4 | 4.74 | below the axis (75.92 ps) | 1154.0 | 1055.5 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 4.35 | below the axis (78.74 ps) | 967.2 | 893.8 | 4.74 | below the axis (76.85 ps) | 995.2 | 905.0 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 4.35 | below the axis (83.66 ps) | 1146.1 | 1061.6 | 4.74 | below the axis (85.72 ps) | 1164.9 | 1056.7 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 4.35 | below the axis (75.92 ps) | 965.1 | 894.8 | 4.74 | below the axis (75.46 ps) | 993.2 | 904.9 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 4.35 | below the axis (67.24 ps) | 1130.3 | 1060.2 | 4.74 | below the axis (65.63 ps) | 1147.8 | 1055.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 4.42 | below the axis (76.38 ps) | 986.1 | 920.5 | 4.82 | below the axis (74.1 ps) | 1009.4 | 925.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 4.42 | below the axis (70.59 ps) | 1097.3 | 1033.7 | 4.82 | below the axis (73.21 ps) | 1118.9 | 1033.5 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 4.42 | below the axis (78.74 ps) | 988.5 | 920.6 | 4.82 | below the axis (75.46 ps) | 1011.0 | 925.9 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 4.42 | below the axis (78.74 ps) | 1109.4 | 1034.7 | 4.82 | below the axis (83.16 ps) | 1130.3 | 1034.7 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 4.42 | below the axis (76.38 ps) | 986.4 | 921.5 | 4.82 | below the axis (74.1 ps) | 1009.3 | 926.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 4.42 | below the axis (61.39 ps) | 1090.8 | 1032.6 | 4.82 | below the axis (62.14 ps) | 1112.1 | 1032.9 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 4.31 | below the axis (58.48 ps) | 980.2 | 878.2 | 4.70 | below the axis (67.65 ps) | 1025.1 | 902.3 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1232.8 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1237.3 | 1071.6 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 4.31 | below the axis (59.56 ps) | 980.3 | 878.3 | 4.70 | below the axis (68.9 ps) | 1024.9 | 902.4 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1232.8 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1237.3 | 1071.6 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 4.31 | below the axis (59.56 ps) | 980.3 | 878.3 | 4.70 | below the axis (68.9 ps) | 1024.9 | 902.4 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1232.8 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1237.3 | 1071.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 4.34 | below the axis (52.43 ps) | 945.8 | 853.2 | 4.74 | below the axis (59.92 ps) | 985.7 | 872.4 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1253.4 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1313.5 | 1102.2 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 4.34 | below the axis (53.39 ps) | 945.8 | 852.6 | 4.74 | below the axis (61.02 ps) | 985.9 | 872.5 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1253.1 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1312.9 | 1102.2 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 4.34 | below the axis (53.39 ps) | 945.8 | 852.6 | 4.74 | below the axis (61.02 ps) | 985.9 | 872.5 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1253.1 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1312.9 | 1102.2 |
| xnor2_1 | A to Y | !B | low | 8.23 | below the axis (94.46 ps) | 1053.1 | 888.2 | 9.01 | below the axis (110 ps) | 1108.4 | 916.5 |
| xnor2_1 | A to Y | !B | high | 8.23 | below the axis (226.4 ps) | below the axis (226.4 ps) | 1098.4 | 9.01 | below the axis (230.5 ps) | below the axis (230.5 ps) | 1086.5 |
| xnor2_1 | A to Y | B | low | 8.23 | below the axis (124.9 ps) | 991.1 | 895.7 | 9.01 | below the axis (117.6 ps) | 1018.9 | 907.4 |
| xnor2_1 | A to Y | B | high | 8.23 | below the axis (108.7 ps) | 1155.5 | 1062.6 | 9.01 | below the axis (114.7 ps) | 1176.6 | 1057.6 |
| xnor2_1 | B to Y | !A | low | 7.44 | below the axis (81.16 ps) | 1007.9 | 861.7 | 8.26 | below the axis (93.89 ps) | 1059.6 | 885.4 |
| xnor2_1 | B to Y | !A | high | 7.44 | below the axis (199.3 ps) | 1410.1 | 1116.7 | 8.26 | below the axis (208 ps) | below the axis (208 ps) | 1116.4 |
| xnor2_1 | B to Y | A | low | 7.44 | below the axis (118.3 ps) | 1009.6 | 921.9 | 8.26 | below the axis (110.6 ps) | 1032.1 | 926.8 |
| xnor2_1 | B to Y | A | high | 7.44 | below the axis (98.56 ps) | 1116.6 | 1034.5 | 8.26 | below the axis (106 ps) | 1141.1 | 1035.1 |
| nand3b_4 | A_N to Y | B&C | low | 4.42 | 1726.5 | 1018.8 | 891.4 | 4.82 | below the axis (52.11 ps) | 1058.0 | 907.2 |
| nand3b_4 | A_N to Y | B&C | high | 4.42 | below the axis (100.4 ps) | 1276.1 | 1079.2 | 4.82 | below the axis (95.03 ps) | 1324.9 | 1077.9 |
| nand3b_4 | B to Y | !A_N&C | low | 17.39 | below the axis (78.74 ps) | 1026.5 | 922.2 | 18.98 | below the axis (89.98 ps) | 1063.6 | 934.1 |
| nand3b_4 | B to Y | !A_N&C | high | 17.39 | below the axis (78.26 ps) | 1137.6 | 1034.6 | 18.98 | below the axis (66.43 ps) | 1162.8 | 1036.6 |
| nand3b_4 | C to Y | !A_N&B | low | 17.34 | below the axis (80.67 ps) | 984.3 | 894.8 | 18.95 | below the axis (92.19 ps) | 1020.9 | 910.5 |
| nand3b_4 | C to Y | !A_N&B | high | 17.34 | below the axis (84.68 ps) | 1166.4 | 1060.6 | 18.95 | below the axis (71.88 ps) | 1189.4 | 1057.4 |
| einvp_1 | A to Z | TE | low | 4.42 | below the axis (50.25 ps) | 957.8 | 872.1 | 4.82 | below the axis (57.78 ps) | 993.9 | 884.8 |
| einvp_1 | A to Z | TE | high | 4.42 | below the axis (116.9 ps) | 1192.6 | 1082.2 | 4.82 | below the axis (121.2 ps) | 1243.2 | 1079.8 |
| inv_8 | A to Y | (none) | low | 35.41 | 1192.4 | 919.0 | 877.8 | 38.60 | 1264.5 | 947.7 | 890.8 |
| inv_8 | A to Y | (none) | high | 35.41 | below the axis (69.31 ps) | 1121.4 | 1072.1 | 38.60 | below the axis (59.92 ps) | 1134.4 | 1062.8 |

## hd against hdll

Heights at 500 ps and the middle load of each library.

| cell | arc | when | input | hd (mV) | hdll (mV) | hdll - hd (mV) |
|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 904.9 | 920.6 | +15.7 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 1073.0 | 1072.4 | -0.6 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 906.0 | 921.6 | +15.6 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 1074.5 | 1074.5 | +0.0 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 905.8 | 921.2 | +15.4 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 1071.1 | 1071.3 | +0.2 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 929.7 | 939.0 | +9.3 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 1043.3 | 1048.0 | +4.7 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 930.7 | 940.3 | +9.6 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 1045.6 | 1050.5 | +4.9 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 930.6 | 940.0 | +9.4 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 1041.8 | 1046.9 | +5.1 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 899.9 | 929.3 | +29.4 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 1109.9 | 1100.1 | -9.8 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 899.9 | 929.9 | +30.0 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 1109.9 | 1100.1 | -9.8 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 899.9 | 929.9 | +30.0 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 1109.9 | 1100.1 | -9.8 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 872.5 | 898.6 | +26.1 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 1129.2 | 1133.9 | +4.7 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 872.0 | 898.6 | +26.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 1129.2 | 1133.8 | +4.6 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 872.0 | 898.6 | +26.6 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 1129.2 | 1133.8 | +4.6 |
| xnor2_1 | A to Y | !B | low | 926.0 | 960.0 | +34.0 |
| xnor2_1 | A to Y | !B | high | 1143.2 | 1141.2 | -2.0 |
| xnor2_1 | A to Y | B | low | 910.4 | 926.5 | +16.1 |
| xnor2_1 | A to Y | B | high | 1075.2 | 1076.2 | +1.0 |
| xnor2_1 | B to Y | !A | low | 895.6 | 927.7 | +32.1 |
| xnor2_1 | B to Y | !A | high | 1155.8 | 1175.0 | +19.2 |
| xnor2_1 | B to Y | A | low | 934.5 | 943.5 | +9.0 |
| xnor2_1 | B to Y | A | high | 1046.1 | 1051.8 | +5.7 |
| nand3b_4 | A_N to Y | B&C | low | 917.7 | 940.0 | +22.3 |
| nand3b_4 | A_N to Y | B&C | high | 1109.5 | 1121.5 | +12.0 |
| nand3b_4 | B to Y | !A_N&C | low | 941.9 | 961.2 | +19.3 |
| nand3b_4 | B to Y | !A_N&C | high | 1053.4 | 1063.0 | +9.6 |
| nand3b_4 | C to Y | !A_N&B | low | 912.1 | 933.4 | +21.3 |
| nand3b_4 | C to Y | !A_N&B | high | 1078.8 | 1083.1 | +4.3 |
| einvp_1 | A to Z | TE | low | 888.2 | 908.1 | +19.9 |
| einvp_1 | A to Z | TE | high | 1098.4 | 1106.4 | +8.0 |
| inv_8 | A to Y | (none) | low | 883.8 | 901.0 | +17.2 |
| inv_8 | A to Y | (none) | high | 1078.4 | 1075.3 | -3.1 |

The largest difference is +34.0 mV, on xnor2_1 A to Y when !B, input low.

## Playback

The side model read in 1/width and linearly in load.

| library | cell | arc | when | input | width (ns) | load (pF) | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.07804 | 0.008378 | 1747.0 | 1701.5 | +2.67% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.591 | 0.002829 | 891.2 | 891.2 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2199 | 0.006854 | 968.7 | 967.4 | +0.14% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.07882 | 0.007398 | 1768.2 | 1735.8 | +1.87% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.586 | 0.002829 | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.2179 | 0.005658 | 1131.1 | 1130.2 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08044 | 0.008378 | 1739.0 | 1692.9 | +2.72% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.602 | 0.002829 | 891.2 | 891.2 | -0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.225 | 0.006854 | 967.5 | 966.4 | +0.11% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.08732 | 0.007398 | 1756.8 | 1721.5 | +2.05% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.623 | 0.002829 | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.3114 | 0.005658 | 1105.0 | 1099.7 | +0.48% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.07757 | 0.008378 | 1754.9 | 1708.2 | +2.73% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.589 | 0.002829 | 893.1 | 893.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2188 | 0.006854 | 969.1 | 968.3 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07029 | 0.007398 | 1787.2 | 1769.1 | +1.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.546 | 0.002829 | 1057.8 | 1057.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.1995 | 0.005658 | 1137.2 | 1135.9 | +0.11% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07804 | 0.008509 | 1796.2 | 1774.8 | +1.21% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.591 | 0.002873 | 918.8 | 918.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2199 | 0.006961 | 990.6 | 989.3 | +0.13% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.07376 | 0.008177 | 1776.5 | 1754.8 | +1.24% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.563 | 0.002873 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.207 | 0.005083 | 1096.9 | 1095.9 | +0.09% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08044 | 0.008509 | 1783.9 | 1762.4 | +1.22% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.602 | 0.002873 | 918.8 | 918.8 | -0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.225 | 0.006961 | 989.8 | 988.3 | +0.15% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.08222 | 0.008177 | 1767.6 | 1744.3 | +1.34% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.602 | 0.002873 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2984 | 0.005083 | 1073.9 | 1069.3 | +0.43% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07804 | 0.008509 | 1782.6 | 1761.5 | +1.20% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.591 | 0.002873 | 919.8 | 919.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2199 | 0.006961 | 990.6 | 989.3 | +0.13% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06421 | 0.007514 | 1762.6 | 1735.8 | +1.54% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.513 | 0.002873 | 1030.3 | 1030.2 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.1861 | 0.005746 | 1107.5 | 1106.4 | +0.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06118 | 0.007965 | 1754.1 | 1715.8 | +2.23% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.496 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.1794 | 0.004952 | 1011.0 | 1010.2 | +0.07% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | 1774.7 | 1743.4 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.3457 | 0.004952 | 1147.7 | 1146.4 | +0.12% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06231 | 0.007965 | 1746.9 | 1707.2 | +2.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.502 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.1819 | 0.004952 | 1008.6 | 1008.3 | +0.03% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.144 | 0.007965 | 1774.6 | 1743.4 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.3457 | 0.004952 | 1147.7 | 1146.4 | +0.12% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06231 | 0.007965 | 1746.9 | 1707.2 | +2.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.502 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.1819 | 0.004952 | 1008.6 | 1008.3 | +0.03% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | 1774.6 | 1743.4 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.3457 | 0.004952 | 1147.7 | 1146.4 | +0.12% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05489 | 0.008036 | 1747.8 | 1709.1 | +2.26% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.457 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.1651 | 0.004996 | 990.1 | 990.2 | -0.02% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.143 | 0.007385 | 1713.4 | 1700.5 | +0.76% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.4866 | 0.005647 | 1144.3 | 1141.6 | +0.24% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.05589 | 0.008036 | 1742.3 | 1701.5 | +2.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.463 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1674 | 0.004996 | 987.7 | 988.3 | -0.06% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.143 | 0.007385 | 1712.0 | 1699.6 | +0.73% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.4866 | 0.005647 | 1144.3 | 1141.6 | +0.24% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.05589 | 0.008036 | 1742.3 | 1701.5 | +2.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.463 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1674 | 0.004996 | 987.7 | 988.3 | -0.06% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.143 | 0.007385 | 1712.0 | 1699.6 | +0.73% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.4866 | 0.005647 | 1144.3 | 1141.6 | +0.24% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.09852 | 0.01583 | 1786.7 | 1755.8 | +1.76% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.667 | 0.005347 | 870.9 | 870.3 | +0.08% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.2585 | 0.01295 | 1070.9 | 1071.2 | -0.03% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2345 | 0.01522 | 1759.7 | 1722.4 | +2.16% | pass |
| hd | xnor2_1 | A to Y | !B | high | 3.977 | 0.005347 | 1079.8 | 1079.7 | +0.01% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.6918 | 0.00946 | 1123.8 | 1122.6 | +0.11% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1274 | 0.01614 | 1735.4 | 1706.2 | +1.71% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.766 | 0.005347 | 892.2 | 892.2 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.2414 | 0.01295 | 990.3 | 989.3 | +0.10% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1132 | 0.01522 | 1745.3 | 1708.2 | +2.18% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.717 | 0.005347 | 1058.8 | 1058.8 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.3737 | 0.00946 | 1093.9 | 1090.2 | +0.34% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.08472 | 0.01432 | 1773.2 | 1743.4 | +1.71% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.613 | 0.004835 | 846.6 | 846.5 | +0.02% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.2302 | 0.01172 | 1055.2 | 1055.0 | +0.02% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2146 | 0.01265 | 1708.2 | 1692.9 | +0.90% | pass |
| hd | xnor2_1 | B to Y | !A | high | 3.933 | 0.004835 | 1102.7 | 1102.6 | +0.01% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.6369 | 0.009671 | 1155.9 | 1153.0 | +0.25% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1207 | 0.01432 | 1734.1 | 1692.9 | +2.43% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.747 | 0.004835 | 918.9 | 918.8 | +0.01% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.2308 | 0.01172 | 1014.8 | 1013.1 | +0.17% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1028 | 0.01376 | 1735.3 | 1694.8 | +2.39% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.682 | 0.004835 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.349 | 0.008555 | 1067.2 | 1063.6 | +0.34% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.05049 | 0.007516 | 1791.4 | 1788.1 | +0.18% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.41 | 0.002874 | 882.0 | 881.7 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.2429 | 0.005747 | 989.3 | 988.3 | +0.10% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1093 | 0.007516 | 1797.2 | 1789.1 | +0.46% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.688 | 0.002874 | 1069.6 | 1069.3 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.407 | 0.005747 | 1130.0 | 1128.3 | +0.15% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.08044 | 0.03349 | 1820.3 | 1802.4 | +0.99% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.602 | 0.0113 | 917.9 | 917.9 | +0.00% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.225 | 0.02739 | 1065.1 | 1064.5 | +0.05% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.08549 | 0.02957 | 1719.4 | 1712.9 | +0.38% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.6 | 0.0113 | 1030.5 | 1030.2 | +0.03% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.3456 | 0.02261 | 1091.5 | 1089.3 | +0.21% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.08241 | 0.03339 | 1767.9 | 1738.6 | +1.68% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.61 | 0.01127 | 891.3 | 891.2 | +0.01% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.2292 | 0.02731 | 1011.0 | 1011.2 | -0.02% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.09241 | 0.02948 | 1733.4 | 1727.2 | +0.36% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.628 | 0.01127 | 1057.2 | 1056.9 | +0.03% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.3639 | 0.02254 | 1110.8 | 1108.3 | +0.22% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.05523 | 0.007513 | 1690.0 | 1683.4 | +0.39% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.442 | 0.002873 | 867.9 | 868.4 | -0.05% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.258 | 0.005745 | 953.0 | 952.1 | +0.09% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.127 | 0.007513 | 1695.3 | 1682.4 | +0.76% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.743 | 0.002873 | 1079.1 | 1078.8 | +0.03% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.4496 | 0.005745 | 1120.9 | 1117.8 | +0.28% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03482 | 0.0602 | 1694.3 | 1694.8 | -0.03% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.276 | 0.02302 | 876.3 | 876.0 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.1892 | 0.04604 | 943.9 | 942.6 | +0.14% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.07585 | 0.0602 | 1701.5 | 1693.9 | +0.45% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.556 | 0.02302 | 1071.5 | 1071.2 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.319 | 0.04604 | 1105.0 | 1101.6 | +0.31% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.0771 | 0.009133 | 1775.1 | 1740.5 | +1.99% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.586 | 0.003084 | 899.9 | 899.8 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2179 | 0.007472 | 996.4 | 995.9 | +0.04% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.07929 | 0.008065 | 1773.9 | 1736.7 | +2.14% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.589 | 0.003084 | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.2188 | 0.006167 | 1146.9 | 1145.4 | +0.12% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.07852 | 0.009133 | 1779.5 | 1744.3 | +2.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.593 | 0.003084 | 899.9 | 899.8 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2208 | 0.007472 | 996.2 | 995.0 | +0.12% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.08946 | 0.008777 | 1806.6 | 1787.2 | +1.09% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.632 | 0.003084 | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.24 | 0.005456 | 1138.1 | 1136.9 | +0.11% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.0771 | 0.009133 | 1762.0 | 1729.1 | +1.90% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.586 | 0.003084 | 900.7 | 900.7 | +0.00% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2179 | 0.007472 | 996.5 | 995.9 | +0.06% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.06861 | 0.008065 | 1798.4 | 1774.8 | +1.33% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.537 | 0.003084 | 1050.5 | 1050.2 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.1958 | 0.006167 | 1159.2 | 1157.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07741 | 0.008918 | 1733.2 | 1692.0 | +2.43% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.58 | 0.003133 | 921.2 | 921.7 | -0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2148 | 0.005544 | 1003.5 | 1002.6 | +0.09% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.07648 | 0.008918 | 1786.5 | 1764.3 | +1.26% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.576 | 0.003133 | 1029.6 | 1029.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2129 | 0.005544 | 1113.8 | 1112.1 | +0.15% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.07882 | 0.008918 | 1733.7 | 1692.0 | +2.47% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.586 | 0.003133 | 921.2 | 921.7 | -0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2179 | 0.005544 | 1003.2 | 1002.6 | +0.06% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.0868 | 0.008918 | 1779.3 | 1754.8 | +1.39% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.622 | 0.003133 | 1029.6 | 1029.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2346 | 0.005544 | 1110.3 | 1109.3 | +0.09% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07741 | 0.008918 | 1724.3 | 1684.4 | +2.37% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.58 | 0.003133 | 922.0 | 921.7 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2148 | 0.005544 | 1003.3 | 1002.6 | +0.07% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06499 | 0.008195 | 1775.5 | 1744.3 | +1.79% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.517 | 0.003133 | 1028.6 | 1028.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.1878 | 0.006267 | 1129.9 | 1128.3 | +0.14% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07071 | 0.008691 | 1762.5 | 1724.3 | +2.21% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.548 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.2005 | 0.005403 | 1038.5 | 1037.8 | +0.06% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.8 | 1744.3 | +1.69% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.3472 | 0.005403 | 1143.3 | 1141.6 | +0.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07201 | 0.008691 | 1753.0 | 1713.9 | +2.28% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.554 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2033 | 0.005403 | 1035.9 | 1035.9 | -0.00% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.5 | 1744.3 | +1.67% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.3472 | 0.005403 | 1143.3 | 1141.6 | +0.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07201 | 0.008691 | 1753.0 | 1713.9 | +2.28% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.554 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2033 | 0.005403 | 1035.9 | 1035.9 | -0.00% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.5 | 1744.3 | +1.67% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.3472 | 0.005403 | 1143.3 | 1141.6 | +0.15% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06268 | 0.008774 | 1757.1 | 1716.7 | +2.35% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.504 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.1827 | 0.005454 | 1016.8 | 1016.9 | -0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1465 | 0.008063 | 1742.4 | 1739.6 | +0.16% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.4944 | 0.006166 | 1153.9 | 1150.2 | +0.33% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06382 | 0.008774 | 1749.4 | 1709.1 | +2.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.511 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1853 | 0.005454 | 1014.4 | 1015.0 | -0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1465 | 0.008063 | 1741.8 | 1738.6 | +0.18% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.4944 | 0.006166 | 1153.9 | 1150.2 | +0.32% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06382 | 0.008774 | 1749.4 | 1709.1 | +2.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.511 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1853 | 0.005454 | 1014.4 | 1015.0 | -0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1465 | 0.008063 | 1741.8 | 1738.6 | +0.18% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.4944 | 0.006166 | 1153.9 | 1150.2 | +0.32% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.07632 | 0.008193 | 1726.8 | 1721.5 | +0.31% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 3.559 | 0.003133 | 877.6 | 876.9 | +0.07% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.3204 | 0.006266 | 1000.2 | 999.8 | +0.04% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1404 | 0.008193 | 1734.7 | 1732.9 | +0.10% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 3.78 | 0.003133 | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.4808 | 0.006266 | 1146.0 | 1142.6 | +0.30% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.0669 | 0.008193 | 1706.9 | 1701.5 | +0.32% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 3.511 | 0.003133 | 877.3 | 876.9 | +0.04% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.2933 | 0.006266 | 988.0 | 988.3 | -0.03% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.1509 | 0.008193 | 1748.5 | 1746.2 | +0.13% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 3.805 | 0.003133 | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.5042 | 0.006266 | 1147.5 | 1144.5 | +0.27% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.07677 | 0.008193 | 1722.8 | 1717.7 | +0.30% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 3.561 | 0.003133 | 877.6 | 876.9 | +0.07% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.3216 | 0.006266 | 999.7 | 999.8 | -0.01% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1397 | 0.008193 | 1739.2 | 1736.7 | +0.14% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 3.777 | 0.003133 | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.479 | 0.006266 | 1147.0 | 1143.5 | +0.30% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.0669 | 0.008193 | 1709.1 | 1703.4 | +0.34% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 3.511 | 0.003133 | 877.3 | 876.9 | +0.04% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.2933 | 0.006266 | 988.0 | 988.3 | -0.03% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.1509 | 0.008193 | 1747.3 | 1745.3 | +0.11% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 3.805 | 0.003133 | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.5042 | 0.006266 | 1147.5 | 1144.5 | +0.27% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1194 | 0.01834 | 1790.9 | 1760.5 | +1.72% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 3.736 | 0.00619 | 890.5 | 890.3 | +0.03% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.2996 | 0.015 | 1102.5 | 1102.6 | -0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.2521 | 0.01762 | 1759.8 | 1723.4 | +2.11% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 4.003 | 0.00619 | 1061.3 | 1061.6 | -0.03% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.6529 | 0.01095 | 1129.5 | 1126.4 | +0.27% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.2403 | 0.01869 | 1689.7 | 1654.8 | +2.11% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 3.992 | 0.00619 | 895.5 | 896.0 | -0.05% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.4091 | 0.015 | 940.4 | 939.8 | +0.07% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1337 | 0.01834 | 1779.3 | 1751.0 | +1.62% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 3.784 | 0.00619 | 1055.9 | 1055.9 | +0.00% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.2514 | 0.015 | 1138.3 | 1136.9 | +0.12% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1146 | 0.01735 | 1782.4 | 1753.9 | +1.63% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.722 | 0.005859 | 890.4 | 890.3 | +0.02% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.2902 | 0.0142 | 1098.6 | 1098.8 | -0.02% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.2387 | 0.01668 | 1765.5 | 1728.2 | +2.16% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 3.984 | 0.005859 | 1061.3 | 1060.7 | +0.06% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.6288 | 0.01037 | 1127.9 | 1125.5 | +0.22% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.12 | 0.01769 | 1756.0 | 1731.0 | +1.44% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.745 | 0.005859 | 900.1 | 899.8 | +0.03% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.2298 | 0.0142 | 1022.3 | 1020.7 | +0.16% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1194 | 0.01668 | 1752.1 | 1712.0 | +2.35% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.736 | 0.005859 | 1051.2 | 1051.2 | +0.00% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.3879 | 0.01037 | 1096.0 | 1092.1 | +0.35% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.09792 | 0.01589 | 1788.0 | 1758.6 | +1.67% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.665 | 0.005366 | 860.0 | 859.8 | +0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.2573 | 0.013 | 1085.5 | 1085.5 | +0.00% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.2238 | 0.01403 | 1738.3 | 1733.9 | +0.26% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 3.947 | 0.005366 | 1090.5 | 1090.2 | +0.02% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.6548 | 0.01073 | 1171.2 | 1166.4 | +0.41% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1129 | 0.01589 | 1771.3 | 1742.4 | +1.66% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.723 | 0.005366 | 921.8 | 921.7 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.2183 | 0.013 | 1043.3 | 1041.6 | +0.15% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1104 | 0.01527 | 1750.4 | 1709.1 | +2.41% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.708 | 0.005366 | 1029.4 | 1029.3 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.3672 | 0.009493 | 1074.2 | 1070.2 | +0.37% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.05725 | 0.008194 | 1798.9 | 1795.8 | +0.18% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.455 | 0.003133 | 893.0 | 893.1 | -0.01% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.2642 | 0.006266 | 1010.7 | 1009.3 | +0.14% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1035 | 0.008194 | 1813.6 | 1805.3 | +0.46% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.669 | 0.003133 | 1059.6 | 1059.7 | -0.01% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.3926 | 0.006266 | 1153.8 | 1151.1 | +0.23% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.09387 | 0.03654 | 1786.0 | 1753.9 | +1.83% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.65 | 0.01234 | 922.8 | 922.6 | +0.02% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.2492 | 0.02989 | 1086.6 | 1085.5 | +0.10% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.07274 | 0.03227 | 1761.0 | 1761.5 | -0.03% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.541 | 0.01234 | 1026.5 | 1026.4 | +0.01% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.3102 | 0.02467 | 1122.9 | 1121.6 | +0.11% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.09413 | 0.03648 | 1770.4 | 1741.5 | +1.66% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.659 | 0.01232 | 901.1 | 900.7 | +0.04% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.2537 | 0.02985 | 1034.2 | 1034.0 | +0.01% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.07863 | 0.03222 | 1767.8 | 1767.2 | +0.04% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.569 | 0.01232 | 1048.4 | 1048.3 | +0.01% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.3267 | 0.02464 | 1136.2 | 1134.0 | +0.19% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.06339 | 0.008191 | 1694.9 | 1688.2 | +0.40% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.491 | 0.003132 | 877.0 | 876.9 | +0.01% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.2829 | 0.006263 | 975.3 | 975.0 | +0.03% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1316 | 0.008191 | 1725.4 | 1723.4 | +0.12% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.756 | 0.003132 | 1071.3 | 1071.2 | +0.01% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.4603 | 0.006263 | 1134.5 | 1131.2 | +0.30% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.03949 | 0.06561 | 1703.3 | 1703.4 | -0.01% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.321 | 0.02509 | 887.7 | 887.4 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.2059 | 0.05018 | 966.7 | 966.4 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.06571 | 0.06561 | 1743.1 | 1744.3 | -0.07% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.504 | 0.02509 | 1060.0 | 1059.7 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.2898 | 0.05018 | 1121.9 | 1118.8 | +0.28% | pass |

The worst hd point is hd o2bb2ai_1 A1_N to Y when A2_N&B1&B2, input low, 0.07757 ns, 0.008378 pF: table 1.7549 V, fresh 1.7082 V, +2.73%.
The worst hdll point is hdll o2bb2ai_1 A2_N to Y when A1_N&B1&!B2, input low, 0.07882 ns, 0.008918 pF: table 1.7337 V, fresh 1.6920 V, +2.47%.

0 table entries hold no flip.

## Liberty read linearly

The noise_immunity groups of the written Liberty (build/liberty) read linearly in width and in load, as a Liberty reader interpolates them, against the same fresh bisections. The table points are the side model's playback points and, in every table, the middle in width of the first width interval at 0.7 of the last load interval and of the second width interval at 0.3 of the first load interval. The fixed points come from the fixed list, 4 of whose 6 points lie on the tables judged here.

| library | cell | arc | when | input | width (ns) | load (pF) | point | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.07804 | 0.008378 | table | 1751.0 | 1701.5 | +2.91% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.591 | 0.002829 | table | 891.2 | 891.2 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2199 | 0.006854 | table | 972.4 | 967.4 | +0.52% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.07929 | 0.008378 | table | 1694.6 | 1647.2 | +2.88% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.0856 | 0.002829 | table | 1137.3 | 1135.0 | +0.20% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.07882 | 0.007398 | table | 1775.5 | 1735.8 | +2.29% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.586 | 0.002829 | table | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.2179 | 0.005658 | table | 1134.8 | 1130.2 | +0.40% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.0817 | 0.007398 | table | 1721.7 | 1684.4 | +2.22% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09667 | 0.002829 | table | 1329.7 | 1322.5 | +0.54% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08044 | 0.008378 | table | 1743.0 | 1692.9 | +2.96% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.602 | 0.002829 | table | 891.2 | 891.2 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.225 | 0.006854 | table | 971.1 | 966.4 | +0.48% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08173 | 0.008378 | table | 1686.5 | 1638.6 | +2.92% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.0882 | 0.002829 | table | 1134.2 | 1132.1 | +0.18% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.08732 | 0.007398 | table | 1764.3 | 1721.5 | +2.49% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.623 | 0.002829 | table | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.3114 | 0.005658 | table | 1120.6 | 1099.7 | +1.90% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09046 | 0.007398 | table | 1707.8 | 1667.2 | +2.44% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1067 | 0.002829 | table | 1325.3 | 1316.8 | +0.65% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.07757 | 0.008378 | table | 1758.9 | 1708.2 | +2.97% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.589 | 0.002829 | table | 893.1 | 893.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2188 | 0.006854 | table | 972.9 | 968.3 | +0.47% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.07882 | 0.008378 | table | 1701.6 | 1652.9 | +2.94% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.0851 | 0.002829 | table | 1138.7 | 1136.9 | +0.16% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07029 | 0.007398 | table | 1794.1 | 1769.1 | +1.41% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.546 | 0.002829 | table | 1057.8 | 1057.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.1995 | 0.005658 | table | 1141.3 | 1135.9 | +0.48% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07291 | 0.007398 | table | 1743.7 | 1718.6 | +1.46% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08657 | 0.002829 | table | 1372.5 | 1365.4 | +0.52% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07804 | 0.008509 | table | 1799.5 | 1774.8 | +1.39% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.591 | 0.002873 | table | 918.8 | 918.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2199 | 0.006961 | table | 994.2 | 989.3 | +0.50% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07929 | 0.008509 | table | 1752.9 | 1728.2 | +1.43% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.0856 | 0.002873 | table | 1162.2 | 1159.7 | +0.21% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.07376 | 0.008177 | table | 1785.0 | 1754.8 | +1.72% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.563 | 0.002873 | table | 1032.1 | 1032.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.207 | 0.005083 | table | 1100.2 | 1095.9 | +0.39% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.0765 | 0.008177 | table | 1722.4 | 1692.0 | +1.80% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.09069 | 0.002873 | table | 1268.4 | 1261.6 | +0.54% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08044 | 0.008509 | table | 1787.2 | 1762.4 | +1.41% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.602 | 0.002873 | table | 918.8 | 918.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.225 | 0.006961 | table | 993.4 | 988.3 | +0.51% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08173 | 0.008509 | table | 1740.6 | 1715.8 | +1.44% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.0882 | 0.002873 | table | 1159.3 | 1156.9 | +0.21% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.08222 | 0.008177 | table | 1776.5 | 1744.3 | +1.85% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.602 | 0.002873 | table | 1032.1 | 1032.1 | -0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2984 | 0.005083 | table | 1088.5 | 1069.3 | +1.80% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.08521 | 0.008177 | table | 1710.2 | 1677.7 | +1.94% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1007 | 0.002873 | table | 1268.4 | 1261.6 | +0.54% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07804 | 0.008509 | table | 1785.8 | 1761.5 | +1.38% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.591 | 0.002873 | table | 919.8 | 919.8 | -0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2199 | 0.006961 | table | 994.2 | 989.3 | +0.50% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07929 | 0.008509 | table | 1740.2 | 1715.8 | +1.43% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.0856 | 0.002873 | table | 1161.5 | 1159.7 | +0.15% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06421 | 0.007514 | table | 1770.2 | 1735.8 | +1.98% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.513 | 0.002873 | table | 1030.4 | 1030.2 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.1861 | 0.005746 | table | 1111.6 | 1106.4 | +0.47% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06665 | 0.007514 | table | 1715.3 | 1682.4 | +1.95% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.07934 | 0.002873 | table | 1313.0 | 1305.4 | +0.58% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06118 | 0.007965 | table | 1762.9 | 1715.8 | +2.75% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.496 | 0.002799 | table | 871.2 | 871.2 | -0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.1794 | 0.004952 | table | 1016.2 | 1010.2 | +0.59% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06353 | 0.007965 | table | 1699.9 | 1654.8 | +2.72% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07575 | 0.002799 | table | 1163.7 | 1159.7 | +0.35% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | table | 1781.0 | 1743.4 | +2.16% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | table | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.3457 | 0.004952 | table | 1150.2 | 1146.4 | +0.33% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1487 | 0.007965 | table | 1729.7 | 1694.8 | +2.06% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1725 | 0.002799 | table | 1217.9 | 1212.1 | +0.48% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06231 | 0.007965 | table | 1755.8 | 1707.2 | +2.84% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.502 | 0.002799 | table | 871.2 | 871.2 | -0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.1819 | 0.004952 | table | 1013.8 | 1008.3 | +0.54% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06469 | 0.007965 | table | 1691.8 | 1645.3 | +2.82% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07708 | 0.002799 | table | 1158.6 | 1155.0 | +0.31% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.144 | 0.007965 | table | 1780.9 | 1743.4 | +2.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.803 | 0.002799 | table | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.3457 | 0.004952 | table | 1150.2 | 1146.4 | +0.33% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1487 | 0.007965 | table | 1729.4 | 1693.9 | +2.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1725 | 0.002799 | table | 1217.9 | 1212.1 | +0.48% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06231 | 0.007965 | table | 1755.8 | 1707.2 | +2.84% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.502 | 0.002799 | table | 871.2 | 871.2 | -0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.1819 | 0.004952 | table | 1013.8 | 1008.3 | +0.54% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06469 | 0.007965 | table | 1691.8 | 1645.3 | +2.82% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07708 | 0.002799 | table | 1158.6 | 1155.0 | +0.31% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | table | 1780.9 | 1743.4 | +2.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | table | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.3457 | 0.004952 | table | 1150.2 | 1146.4 | +0.33% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1487 | 0.007965 | table | 1729.4 | 1693.9 | +2.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1725 | 0.002799 | table | 1217.9 | 1212.1 | +0.48% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05489 | 0.008036 | table | 1756.5 | 1709.1 | +2.77% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.457 | 0.002824 | table | 846.6 | 846.5 | +0.02% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.1651 | 0.004996 | table | 995.4 | 990.2 | +0.52% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05704 | 0.008036 | table | 1694.7 | 1649.1 | +2.76% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06823 | 0.002824 | table | 1123.1 | 1120.7 | +0.21% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.143 | 0.007385 | table | 1730.4 | 1700.5 | +1.76% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | table | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.4866 | 0.005647 | table | 1148.0 | 1141.6 | +0.56% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1548 | 0.007385 | table | 1655.5 | 1620.6 | +2.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1966 | 0.002824 | table | 1202.7 | 1196.9 | +0.49% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.05589 | 0.008036 | table | 1751.2 | 1701.5 | +2.92% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.463 | 0.002824 | table | 846.6 | 846.5 | +0.02% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1674 | 0.004996 | table | 993.0 | 988.3 | +0.47% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.05807 | 0.008036 | table | 1688.1 | 1640.5 | +2.90% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06942 | 0.002824 | table | 1118.3 | 1115.9 | +0.21% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.143 | 0.007385 | table | 1729.0 | 1699.6 | +1.73% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.786 | 0.002824 | table | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.4866 | 0.005647 | table | 1148.0 | 1141.6 | +0.56% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1548 | 0.007385 | table | 1654.3 | 1620.6 | +2.08% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1966 | 0.002824 | table | 1202.6 | 1196.9 | +0.48% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.05589 | 0.008036 | table | 1751.2 | 1701.5 | +2.92% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.463 | 0.002824 | table | 846.6 | 846.5 | +0.02% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1674 | 0.004996 | table | 993.0 | 988.3 | +0.47% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.05807 | 0.008036 | table | 1688.1 | 1640.5 | +2.90% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06942 | 0.002824 | table | 1118.3 | 1115.9 | +0.21% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.143 | 0.007385 | table | 1729.0 | 1699.6 | +1.73% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | table | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.4866 | 0.005647 | table | 1148.0 | 1141.6 | +0.56% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1548 | 0.007385 | table | 1654.3 | 1620.6 | +2.08% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1966 | 0.002824 | table | 1202.6 | 1196.9 | +0.48% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.09852 | 0.01583 | table | 1795.2 | 1755.8 | +2.25% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.667 | 0.005347 | table | 871.2 | 870.3 | +0.10% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.2585 | 0.01295 | table | 1076.7 | 1071.2 | +0.51% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.102 | 0.01583 | table | 1729.8 | 1689.1 | +2.41% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.1198 | 0.005347 | table | 1116.1 | 1114.0 | +0.19% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2345 | 0.01522 | table | 1764.9 | 1722.4 | +2.46% | pass |
| hd | xnor2_1 | A to Y | !B | high | 3.977 | 0.005347 | table | 1079.9 | 1079.7 | +0.01% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.6918 | 0.00946 | table | 1126.2 | 1122.6 | +0.32% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2412 | 0.01522 | table | 1718.4 | 1680.5 | +2.25% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2751 | 0.005347 | table | 1189.9 | 1185.4 | +0.37% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1274 | 0.01614 | table | 1739.5 | 1706.2 | +1.95% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.766 | 0.005347 | table | 892.2 | 892.2 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.2414 | 0.01295 | table | 992.9 | 989.3 | +0.36% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1293 | 0.01614 | table | 1676.0 | 1640.5 | +2.16% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1386 | 0.005347 | table | 1039.9 | 1037.8 | +0.20% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1132 | 0.01522 | table | 1753.7 | 1708.2 | +2.67% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.717 | 0.005347 | table | 1058.8 | 1058.8 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.3737 | 0.00946 | table | 1104.5 | 1090.2 | +1.31% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1171 | 0.01522 | table | 1688.1 | 1644.4 | +2.66% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.137 | 0.005347 | table | 1226.1 | 1221.6 | +0.36% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.08472 | 0.01432 | table | 1781.6 | 1743.4 | +2.19% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.613 | 0.004835 | table | 846.7 | 846.5 | +0.03% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.2302 | 0.01172 | table | 1061.3 | 1055.0 | +0.60% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.08778 | 0.01432 | table | 1718.1 | 1678.6 | +2.35% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.1036 | 0.004835 | table | 1090.9 | 1089.3 | +0.15% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2146 | 0.01265 | table | 1722.1 | 1692.9 | +1.72% | pass |
| hd | xnor2_1 | B to Y | !A | high | 3.933 | 0.004835 | table | 1102.7 | 1102.6 | +0.01% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.6369 | 0.009671 | table | 1159.4 | 1153.0 | +0.55% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2303 | 0.01265 | table | 1656.4 | 1623.4 | +2.03% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.3206 | 0.004835 | table | 1179.6 | 1170.2 | +0.80% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2895 | 0.01265 | fixed | 1474.7 | 1438.7 | +2.50% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1207 | 0.01432 | table | 1737.7 | 1692.9 | +2.65% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.747 | 0.004835 | table | 919.0 | 918.8 | +0.01% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.2308 | 0.01172 | table | 1017.5 | 1013.1 | +0.43% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1225 | 0.01432 | table | 1682.9 | 1639.6 | +2.64% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1314 | 0.004835 | table | 1072.5 | 1070.2 | +0.22% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1028 | 0.01376 | table | 1744.6 | 1694.8 | +2.94% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.682 | 0.004835 | table | 1032.1 | 1032.1 | +0.00% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.349 | 0.008555 | table | 1078.5 | 1063.6 | +1.40% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1063 | 0.01376 | table | 1673.2 | 1624.4 | +3.01% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1247 | 0.004835 | table | 1199.5 | 1195.9 | +0.30% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.05049 | 0.007516 | table | 1818.6 | 1788.1 | +1.70% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.41 | 0.002874 | table | 882.2 | 881.7 | +0.06% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.2429 | 0.005747 | table | 1002.3 | 988.3 | +1.42% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.05591 | 0.007516 | table | 1714.1 | 1676.7 | +2.23% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.07517 | 0.002874 | table | 1366.3 | 1355.9 | +0.77% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1093 | 0.007516 | table | 1820.2 | 1789.1 | +1.74% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.688 | 0.002874 | table | 1069.7 | 1069.3 | +0.04% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.407 | 0.005747 | table | 1135.9 | 1128.3 | +0.67% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1191 | 0.007516 | table | 1723.2 | 1685.3 | +2.25% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1536 | 0.002874 | table | 1402.4 | 1393.0 | +0.68% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.08044 | 0.03349 | table | 1822.9 | 1802.4 | +1.14% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.602 | 0.0113 | table | 917.9 | 917.9 | +0.00% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.225 | 0.02739 | table | 1070.4 | 1064.5 | +0.56% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.08173 | 0.03349 | table | 1785.2 | 1764.3 | +1.18% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.0882 | 0.0113 | table | 1161.2 | 1159.7 | +0.13% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.08549 | 0.02957 | table | 1738.5 | 1712.9 | +1.49% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.6 | 0.0113 | table | 1030.5 | 1030.2 | +0.03% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.3456 | 0.02261 | table | 1097.9 | 1089.3 | +0.79% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09363 | 0.02957 | table | 1660.6 | 1631.1 | +1.81% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.1223 | 0.0113 | table | 1188.9 | 1183.5 | +0.46% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.08241 | 0.03339 | table | 1771.3 | 1738.6 | +1.88% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.61 | 0.01127 | table | 891.4 | 891.2 | +0.02% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.2292 | 0.02731 | table | 1015.3 | 1011.2 | +0.41% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.08372 | 0.03339 | table | 1722.1 | 1690.1 | +1.89% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09032 | 0.01127 | table | 1099.6 | 1098.8 | +0.08% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.09241 | 0.02948 | table | 1752.4 | 1727.2 | +1.46% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.628 | 0.01127 | table | 1057.2 | 1056.9 | +0.03% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.3639 | 0.02254 | table | 1116.5 | 1108.3 | +0.74% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.101 | 0.02948 | table | 1673.7 | 1644.4 | +1.79% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.1315 | 0.01127 | table | 1216.0 | 1209.2 | +0.56% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.05523 | 0.007513 | table | 1713.1 | 1683.4 | +1.77% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.442 | 0.002873 | table | 867.8 | 868.4 | -0.06% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.258 | 0.005745 | table | 963.0 | 952.1 | +1.14% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.06105 | 0.007513 | table | 1623.6 | 1587.2 | +2.29% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.0817 | 0.002873 | table | 1071.2 | 1068.3 | +0.27% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.127 | 0.007513 | table | 1712.5 | 1682.4 | +1.79% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.743 | 0.002873 | table | 1079.1 | 1078.8 | +0.03% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.4496 | 0.005745 | table | 1124.9 | 1117.8 | +0.63% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1379 | 0.007513 | table | 1638.0 | 1602.5 | +2.22% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1763 | 0.002873 | table | 1158.4 | 1153.0 | +0.46% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03482 | 0.0602 | table | 1719.5 | 1694.8 | +1.45% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.276 | 0.02302 | table | 876.3 | 876.0 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.1892 | 0.04604 | table | 954.6 | 942.6 | +1.27% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03885 | 0.0602 | table | 1626.4 | 1593.9 | +2.04% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.05325 | 0.02302 | table | 1073.0 | 1068.3 | +0.44% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.05912 | 0.0602 | fixed | 1306.6 | 1303.5 | +0.24% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.07585 | 0.0602 | table | 1721.1 | 1693.9 | +1.60% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.556 | 0.02302 | table | 1071.5 | 1071.2 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.319 | 0.04604 | table | 1109.7 | 1101.6 | +0.73% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.0833 | 0.0602 | table | 1642.3 | 1610.1 | +2.00% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.1096 | 0.02302 | table | 1155.1 | 1149.2 | +0.51% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.1162 | 0.0602 | fixed | 1391.3 | 1375.9 | +1.12% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.0771 | 0.009133 | table | 1778.8 | 1740.5 | +2.20% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.586 | 0.003084 | table | 899.9 | 899.8 | +0.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2179 | 0.007472 | table | 1000.5 | 995.9 | +0.46% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.07834 | 0.009133 | table | 1726.5 | 1690.1 | +2.16% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.08459 | 0.003084 | table | 1197.9 | 1195.9 | +0.17% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.07929 | 0.008065 | table | 1780.4 | 1736.7 | +2.51% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.589 | 0.003084 | table | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.2188 | 0.006167 | table | 1151.4 | 1145.4 | +0.52% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.08219 | 0.008065 | table | 1732.4 | 1692.0 | +2.39% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09723 | 0.003084 | table | 1363.6 | 1358.7 | +0.36% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.07852 | 0.009133 | table | 1783.3 | 1744.3 | +2.23% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.593 | 0.003084 | table | 899.9 | 899.8 | +0.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2208 | 0.007472 | table | 1000.3 | 995.0 | +0.53% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.07977 | 0.009133 | table | 1729.8 | 1692.0 | +2.23% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08611 | 0.003084 | table | 1197.5 | 1195.0 | +0.22% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.08946 | 0.008777 | table | 1813.9 | 1787.2 | +1.49% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.632 | 0.003084 | table | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.24 | 0.005456 | table | 1142.0 | 1136.9 | +0.45% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09265 | 0.008777 | table | 1758.9 | 1732.0 | +1.56% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1092 | 0.003084 | table | 1355.6 | 1349.2 | +0.47% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.0771 | 0.009133 | table | 1765.6 | 1729.1 | +2.11% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.586 | 0.003084 | table | 900.7 | 900.7 | +0.00% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2179 | 0.007472 | table | 1000.7 | 995.9 | +0.47% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.07834 | 0.009133 | table | 1714.9 | 1679.6 | +2.10% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.08459 | 0.003084 | table | 1197.3 | 1195.0 | +0.20% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.06861 | 0.008065 | table | 1804.5 | 1774.8 | +1.67% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.537 | 0.003084 | table | 1050.7 | 1050.2 | +0.05% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.1958 | 0.006167 | table | 1164.6 | 1157.8 | +0.58% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07119 | 0.008065 | table | 1759.8 | 1732.0 | +1.61% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08458 | 0.003084 | table | 1416.8 | 1412.0 | +0.34% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07741 | 0.008918 | table | 1743.2 | 1692.0 | +3.02% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.58 | 0.003133 | table | 921.3 | 921.7 | -0.04% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2148 | 0.005544 | table | 1007.3 | 1002.6 | +0.46% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.08025 | 0.008918 | table | 1669.1 | 1619.6 | +3.06% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.095 | 0.003133 | table | 1174.2 | 1170.2 | +0.34% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.07648 | 0.008918 | table | 1794.1 | 1764.3 | +1.69% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.576 | 0.003133 | table | 1029.7 | 1029.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2129 | 0.005544 | table | 1117.7 | 1112.1 | +0.50% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.0793 | 0.008918 | table | 1738.0 | 1708.2 | +1.74% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.09389 | 0.003133 | table | 1302.9 | 1297.8 | +0.39% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.07882 | 0.008918 | table | 1743.9 | 1692.0 | +3.07% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.586 | 0.003133 | table | 921.3 | 921.7 | -0.04% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2179 | 0.005544 | table | 1006.9 | 1002.6 | +0.42% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.0817 | 0.008918 | table | 1668.8 | 1618.7 | +3.10% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.09667 | 0.003133 | table | 1173.8 | 1169.2 | +0.39% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.0868 | 0.008918 | table | 1787.3 | 1754.8 | +1.85% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.622 | 0.003133 | table | 1029.7 | 1029.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2346 | 0.005544 | table | 1113.9 | 1109.3 | +0.42% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.08991 | 0.008918 | table | 1727.0 | 1694.8 | +1.90% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.106 | 0.003133 | table | 1298.0 | 1292.1 | +0.46% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07741 | 0.008918 | table | 1734.1 | 1684.4 | +2.95% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.58 | 0.003133 | table | 922.2 | 921.7 | +0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2148 | 0.005544 | table | 1007.1 | 1002.6 | +0.45% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.08025 | 0.008918 | table | 1661.3 | 1613.0 | +3.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.095 | 0.003133 | table | 1173.6 | 1169.2 | +0.37% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06499 | 0.008195 | table | 1782.2 | 1744.3 | +2.17% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.517 | 0.003133 | table | 1028.8 | 1028.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.1878 | 0.006267 | table | 1134.8 | 1128.3 | +0.57% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06745 | 0.008195 | table | 1733.5 | 1698.6 | +2.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.08027 | 0.003133 | table | 1357.3 | 1352.0 | +0.39% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07071 | 0.008691 | table | 1770.8 | 1724.3 | +2.70% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.548 | 0.003054 | table | 890.1 | 889.3 | +0.09% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.2005 | 0.005403 | table | 1043.5 | 1037.8 | +0.55% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07336 | 0.008691 | table | 1709.7 | 1664.4 | +2.73% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.08707 | 0.003054 | table | 1184.3 | 1180.7 | +0.30% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | table | 1780.1 | 1744.3 | +2.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | table | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.3472 | 0.005403 | table | 1146.2 | 1141.6 | +0.40% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1495 | 0.008691 | table | 1728.7 | 1694.8 | +2.00% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1734 | 0.003054 | table | 1218.7 | 1214.0 | +0.39% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07201 | 0.008691 | table | 1761.3 | 1713.9 | +2.77% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.554 | 0.003054 | table | 890.1 | 889.3 | +0.09% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2033 | 0.005403 | table | 1040.9 | 1035.9 | +0.48% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07469 | 0.008691 | table | 1699.9 | 1653.9 | +2.78% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.0886 | 0.003054 | table | 1179.4 | 1175.9 | +0.30% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1449 | 0.008691 | table | 1779.8 | 1744.3 | +2.03% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.805 | 0.003054 | table | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.3472 | 0.005403 | table | 1146.2 | 1141.6 | +0.40% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1495 | 0.008691 | table | 1728.3 | 1693.9 | +2.03% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1734 | 0.003054 | table | 1218.7 | 1214.0 | +0.39% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07201 | 0.008691 | table | 1761.3 | 1713.9 | +2.77% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.554 | 0.003054 | table | 890.1 | 889.3 | +0.09% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2033 | 0.005403 | table | 1040.9 | 1035.9 | +0.48% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07469 | 0.008691 | table | 1699.9 | 1653.9 | +2.78% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.0886 | 0.003054 | table | 1179.4 | 1175.9 | +0.30% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | table | 1779.8 | 1744.3 | +2.03% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | table | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.3472 | 0.005403 | table | 1146.2 | 1141.6 | +0.40% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1495 | 0.008691 | table | 1728.3 | 1693.9 | +2.03% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1734 | 0.003054 | table | 1218.7 | 1214.0 | +0.39% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06268 | 0.008774 | table | 1765.4 | 1716.7 | +2.84% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.504 | 0.003083 | table | 859.8 | 858.8 | +0.11% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.1827 | 0.005454 | table | 1022.0 | 1016.9 | +0.51% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06507 | 0.008774 | table | 1705.5 | 1659.6 | +2.77% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.07753 | 0.003083 | table | 1141.5 | 1139.7 | +0.16% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1465 | 0.008063 | table | 1757.1 | 1739.6 | +1.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | table | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.4944 | 0.006166 | table | 1159.0 | 1150.2 | +0.77% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1586 | 0.008063 | table | 1691.9 | 1671.0 | +1.25% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.2301 | 0.003083 | table | 1211.5 | 1195.0 | +1.39% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06382 | 0.008774 | table | 1757.8 | 1709.1 | +2.85% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.511 | 0.003083 | table | 859.8 | 858.8 | +0.11% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1853 | 0.005454 | table | 1019.6 | 1015.0 | +0.45% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06625 | 0.008774 | table | 1697.2 | 1650.1 | +2.85% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07889 | 0.003083 | table | 1136.8 | 1135.0 | +0.16% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1465 | 0.008063 | table | 1756.5 | 1738.6 | +1.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.795 | 0.003083 | table | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.4944 | 0.006166 | table | 1158.9 | 1150.2 | +0.76% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1586 | 0.008063 | table | 1691.3 | 1671.0 | +1.21% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.2301 | 0.003083 | table | 1211.2 | 1195.0 | +1.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06382 | 0.008774 | table | 1757.8 | 1709.1 | +2.85% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.511 | 0.003083 | table | 859.8 | 858.8 | +0.11% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1853 | 0.005454 | table | 1019.6 | 1015.0 | +0.45% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06625 | 0.008774 | table | 1697.2 | 1650.1 | +2.85% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07889 | 0.003083 | table | 1136.8 | 1135.0 | +0.16% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1465 | 0.008063 | table | 1756.5 | 1738.6 | +1.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | table | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.4944 | 0.006166 | table | 1158.9 | 1150.2 | +0.76% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1586 | 0.008063 | table | 1691.3 | 1671.0 | +1.21% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.2301 | 0.003083 | table | 1211.2 | 1195.0 | +1.36% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.07632 | 0.008193 | table | 1747.7 | 1721.5 | +1.52% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 3.559 | 0.003133 | table | 877.8 | 876.9 | +0.10% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.3204 | 0.006266 | table | 1010.6 | 999.8 | +1.09% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.0838 | 0.008193 | table | 1663.6 | 1632.0 | +1.94% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.1102 | 0.003133 | table | 1172.8 | 1168.3 | +0.39% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1404 | 0.008193 | table | 1749.4 | 1732.9 | +0.95% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 3.78 | 0.003133 | table | 1071.6 | 1071.2 | +0.04% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.4808 | 0.006266 | table | 1151.3 | 1142.6 | +0.76% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1522 | 0.008193 | table | 1684.9 | 1665.3 | +1.17% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.2218 | 0.003133 | table | 1191.2 | 1176.9 | +1.22% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.0669 | 0.008193 | table | 1728.1 | 1701.5 | +1.56% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 3.511 | 0.003133 | table | 877.4 | 876.9 | +0.05% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.2933 | 0.006266 | table | 998.1 | 988.3 | +0.99% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.07365 | 0.008193 | table | 1643.8 | 1612.0 | +1.97% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.09754 | 0.003133 | table | 1119.7 | 1115.9 | +0.33% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.1509 | 0.008193 | table | 1763.2 | 1746.2 | +0.97% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 3.805 | 0.003133 | table | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.5042 | 0.006266 | table | 1153.2 | 1144.5 | +0.76% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.1633 | 0.008193 | table | 1698.0 | 1678.6 | +1.16% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.2362 | 0.003133 | table | 1212.4 | 1195.9 | +1.38% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.07677 | 0.008193 | table | 1743.6 | 1717.7 | +1.51% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 3.561 | 0.003133 | table | 877.8 | 876.9 | +0.10% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.3216 | 0.006266 | table | 1010.0 | 999.8 | +1.03% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.08428 | 0.008193 | table | 1659.7 | 1628.2 | +1.94% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.1108 | 0.003133 | table | 1171.0 | 1166.4 | +0.40% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1397 | 0.008193 | table | 1754.1 | 1736.7 | +1.00% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 3.777 | 0.003133 | table | 1071.6 | 1071.2 | +0.04% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.479 | 0.006266 | table | 1152.3 | 1143.5 | +0.76% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1513 | 0.008193 | table | 1688.9 | 1669.1 | +1.19% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.2208 | 0.003133 | table | 1192.3 | 1176.9 | +1.31% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.0669 | 0.008193 | table | 1730.5 | 1703.4 | +1.59% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 3.511 | 0.003133 | table | 877.4 | 876.9 | +0.05% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.2933 | 0.006266 | table | 998.1 | 988.3 | +0.99% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.07365 | 0.008193 | table | 1645.7 | 1613.0 | +2.03% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.09754 | 0.003133 | table | 1119.8 | 1115.9 | +0.34% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.1509 | 0.008193 | table | 1761.9 | 1745.3 | +0.95% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 3.805 | 0.003133 | table | 1071.5 | 1071.2 | +0.03% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.5042 | 0.006266 | table | 1153.2 | 1144.5 | +0.76% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.1633 | 0.008193 | table | 1697.0 | 1677.7 | +1.15% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.2362 | 0.003133 | table | 1212.2 | 1195.9 | +1.36% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1194 | 0.01834 | table | 1798.6 | 1760.5 | +2.16% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 3.736 | 0.00619 | table | 891.0 | 890.3 | +0.09% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.2996 | 0.015 | table | 1108.0 | 1102.6 | +0.49% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1235 | 0.01834 | table | 1737.5 | 1698.6 | +2.29% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1441 | 0.00619 | table | 1137.6 | 1135.0 | +0.23% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.2521 | 0.01762 | table | 1764.9 | 1723.4 | +2.41% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 4.003 | 0.00619 | table | 1061.5 | 1061.6 | -0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.6529 | 0.01095 | table | 1139.8 | 1126.4 | +1.19% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.2591 | 0.01762 | table | 1718.0 | 1679.6 | +2.29% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.2948 | 0.00619 | table | 1186.9 | 1183.5 | +0.29% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.2403 | 0.01869 | table | 1694.6 | 1654.8 | +2.40% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 3.992 | 0.00619 | table | 895.6 | 896.0 | -0.04% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.4091 | 0.015 | table | 941.3 | 939.8 | +0.16% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.2434 | 0.01869 | table | 1610.3 | 1560.6 | +3.19% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.2586 | 0.00619 | table | 953.5 | 952.1 | +0.15% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1337 | 0.01834 | table | 1782.3 | 1751.0 | +1.79% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 3.784 | 0.00619 | table | 1055.9 | 1055.9 | +0.00% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.2514 | 0.015 | table | 1140.5 | 1136.9 | +0.32% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1356 | 0.01834 | table | 1736.3 | 1705.3 | +1.82% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1454 | 0.00619 | table | 1205.7 | 1202.6 | +0.26% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1146 | 0.01735 | table | 1790.1 | 1753.9 | +2.07% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.722 | 0.005859 | table | 890.9 | 890.3 | +0.07% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.2902 | 0.0142 | table | 1104.1 | 1098.8 | +0.48% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1185 | 0.01735 | table | 1729.7 | 1692.0 | +2.23% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1386 | 0.005859 | table | 1136.6 | 1134.0 | +0.23% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.2387 | 0.01668 | table | 1770.7 | 1728.2 | +2.46% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 3.984 | 0.005859 | table | 1061.5 | 1060.7 | +0.08% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.6288 | 0.01037 | table | 1138.5 | 1125.5 | +1.16% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.2455 | 0.01668 | table | 1723.1 | 1683.4 | +2.36% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.2799 | 0.005859 | table | 1187.7 | 1183.5 | +0.35% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.12 | 0.01769 | table | 1759.9 | 1731.0 | +1.67% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.745 | 0.005859 | table | 900.2 | 899.8 | +0.05% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.2298 | 0.0142 | table | 1025.3 | 1020.7 | +0.45% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1217 | 0.01769 | table | 1700.6 | 1669.1 | +1.88% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1307 | 0.005859 | table | 1092.7 | 1091.2 | +0.14% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1194 | 0.01668 | table | 1759.7 | 1712.0 | +2.79% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.736 | 0.005859 | table | 1051.2 | 1051.2 | +0.00% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.3879 | 0.01037 | table | 1108.1 | 1092.1 | +1.47% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1235 | 0.01668 | table | 1699.8 | 1655.8 | +2.66% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1441 | 0.005859 | table | 1244.0 | 1239.7 | +0.35% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.09792 | 0.01589 | table | 1796.0 | 1758.6 | +2.13% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.665 | 0.005366 | table | 860.6 | 859.8 | +0.10% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.2573 | 0.013 | table | 1091.4 | 1085.5 | +0.54% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1013 | 0.01589 | table | 1734.7 | 1695.8 | +2.29% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1191 | 0.005366 | table | 1111.9 | 1111.2 | +0.06% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.2238 | 0.01403 | table | 1750.3 | 1733.9 | +0.95% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 3.947 | 0.005366 | table | 1090.6 | 1090.2 | +0.04% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.6548 | 0.01073 | table | 1175.9 | 1166.4 | +0.81% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.24 | 0.01403 | table | 1693.1 | 1674.8 | +1.09% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.3325 | 0.005366 | table | 1200.8 | 1188.3 | +1.05% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1129 | 0.01589 | table | 1774.6 | 1742.4 | +1.84% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.723 | 0.005366 | table | 921.8 | 921.7 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.2183 | 0.013 | table | 1046.5 | 1041.6 | +0.47% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1145 | 0.01589 | table | 1725.4 | 1693.9 | +1.86% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.123 | 0.005366 | table | 1127.0 | 1124.5 | +0.23% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1104 | 0.01527 | table | 1758.6 | 1709.1 | +2.89% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.708 | 0.005366 | table | 1029.4 | 1029.3 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.3672 | 0.009493 | table | 1086.7 | 1070.2 | +1.54% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1142 | 0.01527 | table | 1694.3 | 1647.2 | +2.86% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1336 | 0.005366 | table | 1220.1 | 1215.0 | +0.42% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.05725 | 0.008194 | table | 1824.6 | 1795.8 | +1.61% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.455 | 0.003133 | table | 893.6 | 893.1 | +0.06% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.2642 | 0.006266 | table | 1023.4 | 1009.3 | +1.39% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.06324 | 0.008194 | table | 1724.5 | 1689.1 | +2.10% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.08447 | 0.003133 | table | 1385.5 | 1375.9 | +0.70% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1035 | 0.008194 | table | 1833.0 | 1805.3 | +1.53% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.669 | 0.003133 | table | 1060.2 | 1059.7 | +0.04% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.3926 | 0.006266 | table | 1162.4 | 1151.1 | +0.98% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1129 | 0.008194 | table | 1751.6 | 1719.6 | +1.86% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1704 | 0.003133 | table | 1413.4 | 1384.4 | +2.10% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.09387 | 0.03654 | table | 1794.6 | 1753.9 | +2.32% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.65 | 0.01234 | table | 922.9 | 922.6 | +0.03% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.2492 | 0.02989 | table | 1092.0 | 1085.5 | +0.60% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.09719 | 0.03654 | table | 1729.2 | 1687.2 | +2.49% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.1144 | 0.01234 | table | 1133.9 | 1131.2 | +0.24% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.07274 | 0.03227 | table | 1777.6 | 1761.5 | +0.92% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.541 | 0.01234 | table | 1026.6 | 1026.4 | +0.01% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.3102 | 0.02467 | table | 1132.3 | 1121.6 | +0.95% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.07995 | 0.03227 | table | 1710.9 | 1691.0 | +1.18% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.1255 | 0.01234 | table | 1225.7 | 1206.4 | +1.60% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.09413 | 0.03648 | table | 1773.7 | 1741.5 | +1.85% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.659 | 0.01232 | table | 901.2 | 900.7 | +0.05% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.2537 | 0.02985 | table | 1038.4 | 1034.0 | +0.42% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.09559 | 0.03648 | table | 1726.5 | 1694.8 | +1.87% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.1029 | 0.01232 | table | 1112.7 | 1112.1 | +0.05% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.07863 | 0.03222 | table | 1784.3 | 1767.2 | +0.97% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.569 | 0.01232 | table | 1048.5 | 1048.3 | +0.01% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.3267 | 0.02464 | table | 1145.0 | 1134.0 | +0.97% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.08629 | 0.03222 | table | 1717.6 | 1697.7 | +1.18% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.1343 | 0.01232 | table | 1250.8 | 1229.2 | +1.76% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.06339 | 0.008191 | table | 1716.6 | 1688.2 | +1.68% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.491 | 0.003132 | table | 877.1 | 876.9 | +0.02% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.2829 | 0.006263 | table | 985.1 | 975.0 | +1.04% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.06987 | 0.008191 | table | 1631.3 | 1597.7 | +2.11% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.09284 | 0.003132 | table | 1089.9 | 1086.4 | +0.32% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1316 | 0.008191 | table | 1740.4 | 1723.4 | +0.99% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.756 | 0.003132 | table | 1071.3 | 1071.2 | +0.01% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.4603 | 0.006263 | table | 1139.7 | 1131.2 | +0.76% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1427 | 0.008191 | table | 1675.2 | 1654.8 | +1.23% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.2097 | 0.003132 | table | 1167.8 | 1154.0 | +1.19% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.03949 | 0.06561 | table | 1727.1 | 1703.4 | +1.39% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.321 | 0.02509 | table | 887.7 | 887.4 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.2059 | 0.05018 | table | 977.3 | 966.4 | +1.12% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.04395 | 0.06561 | table | 1637.8 | 1607.2 | +1.90% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.05986 | 0.02509 | table | 1092.4 | 1088.3 | +0.37% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.06592 | 0.06561 | fixed | 1333.7 | 1329.2 | +0.34% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.06571 | 0.06561 | table | 1760.2 | 1744.3 | +0.91% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.504 | 0.02509 | table | 1060.0 | 1059.7 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.2898 | 0.05018 | table | 1129.5 | 1118.8 | +0.96% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.07237 | 0.06561 | table | 1692.4 | 1672.9 | +1.16% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.115 | 0.02509 | table | 1181.6 | 1162.6 | +1.63% | pass |

The worst hd point is hd xnor2_1 B to Y when A, input high, 0.1063 ns, 0.01376 pF: table 1.6732 V, fresh 1.6244 V, +3.01%.
The worst hdll point is hdll mux2i_1 S to Y when A0&!A1, input low, 0.2434 ns, 0.01869 pF: table 1.6103 V, fresh 1.5606 V, +3.19%.

## Cost

| figure | value |
|---|---|
| curves | 96 |
| bisections | 9538 |
| glitch transients | 88292 |
| brackets from neighbours that had to be widened | 0 |
| decks | 33 |
| deck CPU time (s) | 214 |
| stage wall time (s) | 126 |

The tables were made by `bin/mazarc immunity -corner ff_100C_1v95`, and decks found in the deck cache count no time.

## Liberty

OpenSTA reads noise_immunity_low and noise_immunity_high groups under a noise_lut_template with no warning, so the written Liberty carries the tables of each arc state in its timing group as well. A table with a no-flip entry stays in the side model alone. OpenSTA reads a group with an undefined template or an unknown table variable with no warning either, so its silence shows only that the groups do no harm to it, not that it uses them.

Made by `bin/mazarc playback -corner ff_100C_1v95`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, the middle in 1/width on the width axis and the middle in load on the load axis. A width midpoint is judged in 1/width, as the side model reads the table, and linearly in width, as a Liberty reader reads the same table. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at 5% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals.
