# Noise immunity at ff_100C_1v95

## Curves

Height of the smallest glitch on the related pin that carries the output across its 50% level, at the middle of the three starting loads (fanout 2 of the related pin).

| cell | arc | when | input | hd load (fF) | hd at 50 ps (mV) | hd at 200 ps (mV) | hd at 1000 ps (mV) | hdll load (fF) | hdll at 50 ps (mV) | hdll at 200 ps (mV) | hdll at 1000 ps (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 4.35 | below the axis (76.38 ps) | 966.7 | 893.8 | 4.74 | below the axis (75.46 ps) | 994.9 | 904.9 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 4.35 | below the axis (75.46 ps) | 1138.7 | 1061.4 | 4.74 | below the axis (75.92 ps) | 1156.8 | 1055.5 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 4.35 | below the axis (78.74 ps) | 968.8 | 893.8 | 4.74 | below the axis (76.85 ps) | 996.9 | 905.0 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 4.35 | below the axis (83.66 ps) | 1146.1 | 1061.6 | 4.74 | below the axis (85.72 ps) | 1165.6 | 1056.7 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 4.35 | below the axis (75.92 ps) | 967.1 | 894.8 | 4.74 | below the axis (75.46 ps) | 995.1 | 904.9 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 4.35 | below the axis (67.24 ps) | 1134.8 | 1060.2 | 4.74 | below the axis (65.63 ps) | 1153.4 | 1055.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 4.42 | below the axis (76.38 ps) | 988.3 | 920.5 | 4.82 | below the axis (74.1 ps) | 1011.8 | 925.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 4.42 | below the axis (70.59 ps) | 1100.5 | 1033.7 | 4.82 | below the axis (73.21 ps) | 1121.5 | 1033.5 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 4.42 | below the axis (78.74 ps) | 990.2 | 920.6 | 4.82 | below the axis (75.46 ps) | 1013.2 | 925.9 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 4.42 | below the axis (78.74 ps) | 1109.4 | 1034.7 | 4.82 | below the axis (83.16 ps) | 1131.3 | 1034.7 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 4.42 | below the axis (76.38 ps) | 988.5 | 921.5 | 4.82 | below the axis (74.1 ps) | 1012.0 | 926.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 4.42 | below the axis (61.39 ps) | 1096.3 | 1032.6 | 4.82 | below the axis (62.14 ps) | 1117.1 | 1032.9 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 4.31 | below the axis (58.48 ps) | 982.1 | 878.2 | 4.70 | below the axis (67.65 ps) | 1025.8 | 902.3 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1234.9 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1238.8 | 1071.6 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 4.31 | below the axis (59.56 ps) | 982.1 | 878.3 | 4.70 | below the axis (68.9 ps) | 1026.2 | 902.4 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1234.9 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1238.8 | 1071.6 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 4.31 | below the axis (59.56 ps) | 982.1 | 878.3 | 4.70 | below the axis (68.9 ps) | 1026.2 | 902.4 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 4.31 | below the axis (138.5 ps) | 1234.9 | 1086.8 | 4.70 | below the axis (139.3 ps) | 1238.8 | 1071.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 4.34 | below the axis (52.43 ps) | 946.6 | 853.2 | 4.74 | below the axis (59.92 ps) | 986.7 | 872.4 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1278.9 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1325.4 | 1102.2 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 4.34 | below the axis (53.39 ps) | 946.6 | 852.6 | 4.74 | below the axis (61.02 ps) | 986.7 | 872.5 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1278.6 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1324.8 | 1102.2 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 4.34 | below the axis (53.39 ps) | 946.6 | 852.6 | 4.74 | below the axis (61.02 ps) | 986.7 | 872.5 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 4.34 | below the axis (131.9 ps) | 1278.6 | 1108.2 | 4.74 | below the axis (135.2 ps) | 1324.8 | 1102.2 |
| xnor2_1 | A to Y | !B | low | 8.23 | below the axis (94.46 ps) | 1053.3 | 888.2 | 9.01 | below the axis (110 ps) | 1109.3 | 916.5 |
| xnor2_1 | A to Y | !B | high | 8.23 | below the axis (226.4 ps) | below the axis (226.4 ps) | 1098.4 | 9.01 | below the axis (230.5 ps) | below the axis (230.5 ps) | 1086.5 |
| xnor2_1 | A to Y | B | low | 8.23 | below the axis (124.9 ps) | 993.2 | 895.7 | 9.01 | below the axis (117.6 ps) | 1021.3 | 907.4 |
| xnor2_1 | A to Y | B | high | 8.23 | below the axis (108.7 ps) | 1159.3 | 1062.6 | 9.01 | below the axis (114.7 ps) | 1181.4 | 1057.6 |
| xnor2_1 | B to Y | !A | low | 7.44 | below the axis (81.16 ps) | 1008.2 | 861.7 | 8.26 | below the axis (93.89 ps) | 1059.7 | 885.4 |
| xnor2_1 | B to Y | !A | high | 7.44 | below the axis (199.3 ps) | 1410.4 | 1116.7 | 8.26 | below the axis (208 ps) | below the axis (208 ps) | 1116.4 |
| xnor2_1 | B to Y | A | low | 7.44 | below the axis (118.3 ps) | 1011.9 | 921.9 | 8.26 | below the axis (110.6 ps) | 1034.6 | 926.8 |
| xnor2_1 | B to Y | A | high | 7.44 | below the axis (98.56 ps) | 1117.9 | 1034.5 | 8.26 | below the axis (106 ps) | 1143.7 | 1035.1 |
| nand3b_4 | A_N to Y | B&C | low | 4.42 | 1731.6 | 1021.8 | 891.4 | 4.82 | below the axis (52.11 ps) | 1062.7 | 907.2 |
| nand3b_4 | A_N to Y | B&C | high | 4.42 | below the axis (100.4 ps) | 1281.2 | 1079.2 | 4.82 | below the axis (95.03 ps) | 1325.6 | 1077.9 |
| nand3b_4 | B to Y | !A_N&C | low | 17.39 | below the axis (78.74 ps) | 1027.5 | 922.2 | 18.98 | below the axis (89.98 ps) | 1063.6 | 934.1 |
| nand3b_4 | B to Y | !A_N&C | high | 17.39 | below the axis (78.26 ps) | 1139.0 | 1034.6 | 18.98 | below the axis (66.43 ps) | 1165.5 | 1036.6 |
| nand3b_4 | C to Y | !A_N&B | low | 17.34 | below the axis (80.67 ps) | 985.0 | 894.8 | 18.95 | below the axis (92.19 ps) | 1021.1 | 910.5 |
| nand3b_4 | C to Y | !A_N&B | high | 17.34 | below the axis (84.68 ps) | 1167.1 | 1060.6 | 18.95 | below the axis (71.88 ps) | 1192.3 | 1057.4 |
| einvp_1 | A to Z | TE | low | 4.42 | below the axis (50.25 ps) | 959.8 | 872.1 | 4.82 | below the axis (57.78 ps) | 996.0 | 884.8 |
| einvp_1 | A to Z | TE | high | 4.42 | below the axis (116.9 ps) | 1206.7 | 1082.2 | 4.82 | below the axis (121.2 ps) | 1251.6 | 1079.8 |
| inv_8 | A to Y | (none) | low | 35.41 | 1204.9 | 919.9 | 877.8 | 38.60 | 1275.5 | 948.7 | 890.8 |
| inv_8 | A to Y | (none) | high | 35.41 | below the axis (69.31 ps) | 1124.0 | 1072.1 | 38.60 | below the axis (59.92 ps) | 1139.7 | 1062.8 |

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
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 1110.8 | 1101.1 | -9.7 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 899.9 | 929.9 | +30.0 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 1110.8 | 1101.1 | -9.7 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 899.9 | 929.9 | +30.0 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 1110.8 | 1101.1 | -9.7 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 872.5 | 898.6 | +26.1 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 1130.2 | 1135.5 | +5.3 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 872.0 | 898.6 | +26.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 1130.2 | 1135.4 | +5.2 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 872.0 | 898.6 | +26.6 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 1130.2 | 1135.4 | +5.2 |
| xnor2_1 | A to Y | !B | low | 926.0 | 960.0 | +34.0 |
| xnor2_1 | A to Y | !B | high | 1145.1 | 1141.2 | -3.9 |
| xnor2_1 | A to Y | B | low | 910.4 | 926.5 | +16.1 |
| xnor2_1 | A to Y | B | high | 1075.2 | 1076.2 | +1.0 |
| xnor2_1 | B to Y | !A | low | 895.6 | 927.7 | +32.1 |
| xnor2_1 | B to Y | !A | high | 1158.9 | 1178.7 | +19.8 |
| xnor2_1 | B to Y | A | low | 934.5 | 943.5 | +9.0 |
| xnor2_1 | B to Y | A | high | 1046.1 | 1051.8 | +5.7 |
| nand3b_4 | A_N to Y | B&C | low | 917.7 | 940.0 | +22.3 |
| nand3b_4 | A_N to Y | B&C | high | 1109.5 | 1121.5 | +12.0 |
| nand3b_4 | B to Y | !A_N&C | low | 941.9 | 961.2 | +19.3 |
| nand3b_4 | B to Y | !A_N&C | high | 1053.4 | 1063.0 | +9.6 |
| nand3b_4 | C to Y | !A_N&B | low | 912.1 | 933.4 | +21.3 |
| nand3b_4 | C to Y | !A_N&B | high | 1078.8 | 1083.1 | +4.3 |
| einvp_1 | A to Z | TE | low | 888.2 | 908.1 | +19.9 |
| einvp_1 | A to Z | TE | high | 1098.6 | 1106.9 | +8.3 |
| inv_8 | A to Y | (none) | low | 883.8 | 901.0 | +17.2 |
| inv_8 | A to Y | (none) | high | 1078.4 | 1075.3 | -3.1 |

The largest difference is +34.0 mV, on xnor2_1 A to Y when !B, input low.

## Playback

| library | cell | arc | when | input | width (ns) | load (pF) | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.07804 | 0.008378 | 1747.0 | 1701.5 | +2.67% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.591 | 0.002829 | 891.2 | 891.2 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2922 | 0.006854 | 941.7 | 936.9 | +0.51% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.08249 | 0.007398 | 1711.6 | 1671.0 | +2.43% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.586 | 0.002829 | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.6702 | 0.005658 | 1067.8 | 1066.4 | +0.13% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08044 | 0.008378 | 1739.0 | 1692.9 | +2.72% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.602 | 0.002829 | 891.2 | 891.2 | -0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2984 | 0.006854 | 941.5 | 936.0 | +0.59% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09131 | 0.007398 | 1699.9 | 1653.9 | +2.78% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.623 | 0.002829 | 1059.7 | 1059.7 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.7056 | 0.005658 | 1067.8 | 1066.4 | +0.13% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.07757 | 0.008378 | 1754.9 | 1708.2 | +2.73% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.589 | 0.002829 | 893.1 | 893.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2909 | 0.006854 | 942.5 | 936.9 | +0.59% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07362 | 0.007398 | 1731.1 | 1706.2 | +1.45% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.546 | 0.002829 | 1057.8 | 1057.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.6326 | 0.005658 | 1067.2 | 1065.5 | +0.16% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07977 | 0.008509 | 1746.5 | 1711.0 | +2.08% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.591 | 0.002873 | 918.8 | 918.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2922 | 0.006961 | 965.1 | 959.8 | +0.55% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.07723 | 0.008177 | 1715.0 | 1676.7 | +2.28% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.563 | 0.002873 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.6482 | 0.005083 | 1039.4 | 1037.8 | +0.15% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08222 | 0.008509 | 1734.6 | 1698.6 | +2.12% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.602 | 0.002873 | 918.8 | 918.8 | -0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2984 | 0.006961 | 964.9 | 958.8 | +0.64% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.08222 | 0.008177 | 1767.6 | 1744.3 | +1.34% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.602 | 0.002873 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2984 | 0.005083 | 1073.9 | 1069.3 | +0.43% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07977 | 0.008509 | 1733.9 | 1699.6 | +2.02% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.591 | 0.002873 | 919.8 | 919.8 | +0.00% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2922 | 0.006961 | 965.5 | 959.8 | +0.59% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.0673 | 0.007514 | 1704.3 | 1669.1 | +2.11% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.513 | 0.002873 | 1030.3 | 1030.2 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.6044 | 0.005746 | 1039.4 | 1037.8 | +0.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06118 | 0.007965 | 1754.1 | 1715.8 | +2.23% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.496 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.2423 | 0.004952 | 966.7 | 964.5 | +0.23% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | 1774.7 | 1743.4 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.4423 | 0.004952 | 1126.4 | 1122.6 | +0.34% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06231 | 0.007965 | 1746.9 | 1707.2 | +2.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.502 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2455 | 0.004952 | 965.0 | 963.6 | +0.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.144 | 0.007965 | 1774.6 | 1743.4 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.4423 | 0.004952 | 1126.4 | 1122.6 | +0.34% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06231 | 0.007965 | 1746.9 | 1707.2 | +2.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.502 | 0.002799 | 871.2 | 871.2 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2455 | 0.004952 | 965.0 | 963.6 | +0.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.144 | 0.007965 | 1774.6 | 1743.4 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.803 | 0.002799 | 1079.7 | 1079.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.4423 | 0.004952 | 1126.4 | 1122.6 | +0.34% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05489 | 0.008036 | 1747.8 | 1709.1 | +2.26% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.457 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.2244 | 0.004996 | 944.2 | 943.6 | +0.06% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1561 | 0.007385 | 1642.6 | 1613.9 | +1.78% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.8844 | 0.005647 | 1115.7 | 1113.1 | +0.23% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.05589 | 0.008036 | 1742.3 | 1701.5 | +2.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.463 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.2273 | 0.004996 | 942.7 | 941.7 | +0.11% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1561 | 0.007385 | 1641.5 | 1613.0 | +1.77% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.8844 | 0.005647 | 1115.7 | 1113.1 | +0.23% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.05589 | 0.008036 | 1742.3 | 1701.5 | +2.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.463 | 0.002824 | 846.5 | 846.5 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.2273 | 0.004996 | 942.7 | 941.7 | +0.11% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1561 | 0.007385 | 1641.5 | 1613.0 | +1.77% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.786 | 0.002824 | 1102.6 | 1102.6 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.8844 | 0.005647 | 1115.7 | 1113.1 | +0.23% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.09852 | 0.01583 | 1786.7 | 1755.8 | +1.76% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.667 | 0.005347 | 870.9 | 870.3 | +0.08% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.3389 | 0.01295 | 1016.2 | 1015.0 | +0.12% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2345 | 0.01522 | 1759.7 | 1722.4 | +2.16% | pass |
| hd | xnor2_1 | A to Y | !B | high | 3.977 | 0.005347 | 1079.8 | 1079.7 | +0.01% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.6211 | 0.00946 | 1134.9 | 1132.1 | +0.25% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1274 | 0.01614 | 1735.4 | 1706.2 | +1.71% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.766 | 0.005347 | 892.2 | 892.2 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.4116 | 0.01295 | 931.1 | 927.4 | +0.40% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1132 | 0.01522 | 1745.3 | 1708.2 | +2.18% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.717 | 0.005347 | 1058.8 | 1058.8 | +0.00% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.3737 | 0.00946 | 1093.9 | 1090.2 | +0.34% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.08472 | 0.01432 | 1773.2 | 1743.4 | +1.71% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.613 | 0.004835 | 846.6 | 846.5 | +0.02% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.3048 | 0.01172 | 997.8 | 997.9 | -0.00% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2324 | 0.01265 | 1642.2 | 1614.8 | +1.69% | pass |
| hd | xnor2_1 | B to Y | !A | high | 3.933 | 0.004835 | 1102.7 | 1102.6 | +0.01% | pass |
| hd | xnor2_1 | B to Y | !A | high | 1.084 | 0.009671 | 1122.5 | 1119.7 | +0.24% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1207 | 0.01432 | 1734.1 | 1692.9 | +2.43% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.747 | 0.004835 | 918.9 | 918.8 | +0.01% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.3964 | 0.01172 | 956.2 | 952.1 | +0.43% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1028 | 0.01376 | 1735.3 | 1694.8 | +2.39% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.682 | 0.004835 | 1032.1 | 1032.1 | +0.00% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.349 | 0.008555 | 1067.2 | 1063.6 | +0.34% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.05613 | 0.007516 | 1688.8 | 1672.0 | +1.00% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.41 | 0.002874 | 882.0 | 881.7 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.522 | 0.005747 | 916.0 | 914.1 | +0.21% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1093 | 0.007516 | 1797.2 | 1789.1 | +0.46% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.688 | 0.002874 | 1069.6 | 1069.3 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.7725 | 0.005747 | 1088.7 | 1086.4 | +0.21% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.08222 | 0.03349 | 1783.1 | 1751.0 | +1.84% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.602 | 0.0113 | 917.9 | 917.9 | +0.00% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.2984 | 0.02739 | 1019.1 | 1015.9 | +0.32% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09422 | 0.02957 | 1641.3 | 1625.3 | +0.98% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.6 | 0.0113 | 1030.5 | 1030.2 | +0.03% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.6825 | 0.02261 | 1049.3 | 1046.4 | +0.28% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.08241 | 0.03339 | 1767.9 | 1738.6 | +1.68% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.61 | 0.01127 | 891.3 | 891.2 | +0.01% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.3035 | 0.02731 | 973.4 | 971.2 | +0.23% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.1017 | 0.02948 | 1655.0 | 1638.6 | +0.99% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.628 | 0.01127 | 1057.2 | 1056.9 | +0.03% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.7099 | 0.02254 | 1073.1 | 1071.2 | +0.18% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.06131 | 0.007513 | 1600.9 | 1583.4 | +1.10% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.442 | 0.002873 | 867.9 | 868.4 | -0.05% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.5465 | 0.005745 | 894.6 | 892.2 | +0.27% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1389 | 0.007513 | 1624.6 | 1595.8 | +1.80% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.743 | 0.002873 | 1079.1 | 1078.8 | +0.03% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.8332 | 0.005745 | 1091.6 | 1089.3 | +0.21% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03893 | 0.0602 | 1599.4 | 1592.0 | +0.47% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.276 | 0.02302 | 876.3 | 876.0 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.4315 | 0.04604 | 894.2 | 890.3 | +0.45% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.08376 | 0.0602 | 1625.7 | 1605.3 | +1.27% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.556 | 0.02302 | 1071.5 | 1071.2 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.6423 | 0.04604 | 1079.6 | 1076.9 | +0.26% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.0771 | 0.009133 | 1775.1 | 1740.5 | +1.99% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.586 | 0.003084 | 899.9 | 899.8 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2897 | 0.007472 | 964.3 | 960.7 | +0.37% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.08298 | 0.008065 | 1723.1 | 1680.5 | +2.53% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.589 | 0.003084 | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.6722 | 0.006167 | 1064.6 | 1063.6 | +0.10% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.07852 | 0.009133 | 1779.5 | 1744.3 | +2.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.593 | 0.003084 | 899.9 | 899.8 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2934 | 0.007472 | 964.4 | 959.8 | +0.48% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09353 | 0.008777 | 1751.5 | 1717.7 | +1.97% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.632 | 0.003084 | 1051.3 | 1051.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.7142 | 0.005456 | 1064.2 | 1062.6 | +0.15% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.0771 | 0.009133 | 1762.0 | 1729.1 | +1.90% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.586 | 0.003084 | 900.7 | 900.7 | +0.00% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2897 | 0.007472 | 964.6 | 960.7 | +0.40% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.07188 | 0.008065 | 1748.7 | 1721.5 | +1.58% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.537 | 0.003084 | 1050.5 | 1050.2 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.625 | 0.006167 | 1065.3 | 1063.6 | +0.16% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.07741 | 0.008918 | 1733.2 | 1692.0 | +2.43% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.58 | 0.003133 | 921.2 | 921.7 | -0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.286 | 0.005544 | 975.2 | 971.2 | +0.42% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.08006 | 0.008918 | 1730.4 | 1693.9 | +2.16% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.576 | 0.003133 | 1029.6 | 1029.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.6601 | 0.005544 | 1041.3 | 1039.8 | +0.15% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.07882 | 0.008918 | 1733.7 | 1692.0 | +2.47% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.586 | 0.003133 | 921.2 | 921.7 | -0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2897 | 0.005544 | 975.3 | 971.2 | +0.43% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.0868 | 0.008918 | 1779.3 | 1754.8 | +1.39% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.622 | 0.003133 | 1029.6 | 1029.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.3101 | 0.005544 | 1083.3 | 1078.8 | +0.42% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.07741 | 0.008918 | 1724.3 | 1684.4 | +2.37% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.58 | 0.003133 | 922.0 | 921.7 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.286 | 0.005544 | 975.8 | 971.2 | +0.48% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.06811 | 0.008195 | 1723.0 | 1687.2 | +2.12% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.517 | 0.003133 | 1028.6 | 1028.3 | +0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.6081 | 0.006267 | 1042.7 | 1040.7 | +0.19% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07071 | 0.008691 | 1762.5 | 1724.3 | +2.21% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.548 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.2684 | 0.005403 | 993.7 | 993.1 | +0.06% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.8 | 1744.3 | +1.69% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.444 | 0.005403 | 1118.7 | 1115.0 | +0.34% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07201 | 0.008691 | 1753.0 | 1713.9 | +2.28% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.554 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2718 | 0.005403 | 992.7 | 991.2 | +0.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.5 | 1744.3 | +1.67% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.444 | 0.005403 | 1118.7 | 1115.0 | +0.34% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07201 | 0.008691 | 1753.0 | 1713.9 | +2.28% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.554 | 0.003054 | 889.8 | 889.3 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2718 | 0.005403 | 992.7 | 991.2 | +0.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1449 | 0.008691 | 1773.5 | 1744.3 | +1.67% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.805 | 0.003054 | 1060.8 | 1060.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.444 | 0.005403 | 1118.7 | 1115.0 | +0.34% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06268 | 0.008774 | 1757.1 | 1716.7 | +2.35% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.504 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.2465 | 0.005454 | 970.6 | 970.2 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1599 | 0.008063 | 1671.3 | 1664.4 | +0.42% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.8954 | 0.006166 | 1113.1 | 1110.2 | +0.26% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06382 | 0.008774 | 1749.4 | 1709.1 | +2.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.511 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.2496 | 0.005454 | 969.0 | 968.3 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1599 | 0.008063 | 1670.8 | 1664.4 | +0.39% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.8954 | 0.006166 | 1113.1 | 1110.2 | +0.26% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06382 | 0.008774 | 1749.4 | 1709.1 | +2.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.511 | 0.003083 | 859.5 | 858.8 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.2496 | 0.005454 | 969.0 | 968.3 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1599 | 0.008063 | 1670.8 | 1664.4 | +0.39% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.795 | 0.003083 | 1090.3 | 1090.2 | +0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.8954 | 0.006166 | 1113.1 | 1110.2 | +0.26% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1146 | 0.01735 | 1782.4 | 1753.9 | +1.63% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.722 | 0.005859 | 890.4 | 890.3 | +0.02% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.3768 | 0.0142 | 1044.6 | 1043.6 | +0.10% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.2387 | 0.01668 | 1765.5 | 1728.2 | +2.16% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 3.984 | 0.005859 | 1061.3 | 1060.7 | +0.06% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.6288 | 0.01037 | 1127.9 | 1125.5 | +0.22% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.12 | 0.01769 | 1756.0 | 1731.0 | +1.44% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.745 | 0.005859 | 900.1 | 899.8 | +0.03% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.3948 | 0.0142 | 952.4 | 949.3 | +0.33% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1194 | 0.01668 | 1752.1 | 1712.0 | +2.35% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.736 | 0.005859 | 1051.2 | 1051.2 | +0.00% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.3879 | 0.01037 | 1096.0 | 1092.1 | +0.35% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.09792 | 0.01589 | 1788.0 | 1758.6 | +1.67% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.665 | 0.005366 | 860.0 | 859.8 | +0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.3374 | 0.013 | 1027.7 | 1027.4 | +0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.2422 | 0.01403 | 1674.3 | 1667.2 | +0.42% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 3.947 | 0.005366 | 1090.5 | 1090.2 | +0.02% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 1.107 | 0.01073 | 1123.7 | 1120.7 | +0.27% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1152 | 0.01589 | 1721.7 | 1675.8 | +2.74% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.723 | 0.005366 | 921.8 | 921.7 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.3782 | 0.013 | 971.7 | 968.3 | +0.35% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1104 | 0.01527 | 1750.4 | 1709.1 | +2.41% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.708 | 0.005366 | 1029.4 | 1029.3 | +0.01% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.3672 | 0.009493 | 1074.2 | 1070.2 | +0.37% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.06351 | 0.008194 | 1698.2 | 1684.4 | +0.82% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.455 | 0.003133 | 893.0 | 893.1 | -0.01% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.5567 | 0.006266 | 933.9 | 932.2 | +0.19% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1137 | 0.008194 | 1731.5 | 1712.9 | +1.08% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.669 | 0.003133 | 1059.6 | 1059.7 | -0.01% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.752 | 0.006266 | 1092.9 | 1090.2 | +0.25% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.09387 | 0.03654 | 1786.0 | 1753.9 | +1.83% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.65 | 0.01234 | 922.8 | 922.6 | +0.02% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.3276 | 0.02989 | 1039.4 | 1035.9 | +0.33% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.08038 | 0.03227 | 1684.6 | 1687.2 | -0.15% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.541 | 0.01234 | 1026.5 | 1026.4 | +0.01% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.6288 | 0.02467 | 1061.2 | 1058.8 | +0.22% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.09413 | 0.03648 | 1770.4 | 1741.5 | +1.66% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.659 | 0.01232 | 901.1 | 900.7 | +0.04% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.3332 | 0.02985 | 996.0 | 994.0 | +0.20% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.08677 | 0.03222 | 1691.9 | 1693.9 | -0.12% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.569 | 0.01232 | 1048.4 | 1048.3 | +0.01% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.6541 | 0.02464 | 1078.6 | 1075.9 | +0.25% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.07021 | 0.008191 | 1608.8 | 1593.9 | +0.94% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.491 | 0.003132 | 877.0 | 876.9 | +0.01% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.5863 | 0.006263 | 911.9 | 910.3 | +0.18% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1438 | 0.008191 | 1654.6 | 1649.1 | +0.33% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.756 | 0.003132 | 1071.3 | 1071.2 | +0.01% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.8481 | 0.006263 | 1093.5 | 1090.2 | +0.30% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.04407 | 0.06561 | 1611.2 | 1605.3 | +0.36% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.321 | 0.02509 | 887.7 | 887.4 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.4602 | 0.05018 | 911.9 | 909.3 | +0.28% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.07274 | 0.06561 | 1667.2 | 1670.1 | -0.17% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.504 | 0.02509 | 1060.0 | 1059.7 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.5971 | 0.05018 | 1078.3 | 1075.0 | +0.31% | pass |

The worst hd point is hd o2bb2ai_1 A1_N to Y when A2_N&B1&!B2, input high, 0.09131 ns, 0.007398 pF: table 1.6999 V, fresh 1.6539 V, +2.78%.
The worst hdll point is hdll xnor2_1 B to Y when A, input low, 0.1152 ns, 0.01589 pF: table 1.7217 V, fresh 1.6758 V, +2.74%.

0 table entries hold no flip.

## Cost

| figure | value |
|---|---|
| curves | 84 |
| bisections | 6567 |
| glitch transients | 61928 |
| brackets from neighbours that had to be widened | 0 |
| decks | 0 |
| deck CPU time (s) | 0 |
| stage wall time (s) | 11 |

The tables were made by `bin/mazarc immunity -corner ff_100C_1v95`, and decks found in the deck cache count no time.

## Liberty

OpenSTA reads noise_immunity_low and noise_immunity_high groups under a noise_lut_template with no warning, so the written Liberty carries the tables of each arc state in its timing group as well. A table with a no-flip entry stays in the side model alone. OpenSTA reads a group with an undefined template or an unknown table variable with no warning either, so its silence shows only that the groups do no harm to it, not that it uses them.

Made by `bin/mazarc playback -corner ff_100C_1v95`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, in 1/width on the width axis and in load on the load axis, and heights are interpolated in the same variables. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at 5% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals.
