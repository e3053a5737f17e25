# Noise immunity at tt_025C_1v80

## Curves

Height of the smallest glitch on the related pin that carries the output across its 50% level, at the middle of the three starting loads (fanout 2 of the related pin).

| cell | arc | when | input | hd load (fF) | hd at 50 ps (mV) | hd at 200 ps (mV) | hd at 1000 ps (mV) | hdll load (fF) | hdll at 50 ps (mV) | hdll at 200 ps (mV) | hdll at 1000 ps (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 4.01 | below the axis (85.72 ps) | 968.8 | 816.9 | 4.40 | below the axis (92.19 ps) | 1018.6 | 852.1 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 4.01 | below the axis (84.17 ps) | 1216.3 | 1018.9 | 4.40 | below the axis (91.63 ps) | 1233.2 | 997.2 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 4.01 | below the axis (86.24 ps) | 969.7 | 817.0 | 4.40 | below the axis (92.75 ps) | 1019.7 | 852.3 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 4.01 | below the axis (92.75 ps) | 1231.7 | 1020.2 | 4.40 | below the axis (102.3 ps) | 1251.3 | 999.5 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 4.01 | below the axis (85.72 ps) | 968.8 | 816.9 | 4.40 | below the axis (91.63 ps) | 1018.4 | 852.1 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 4.01 | below the axis (75.46 ps) | 1209.4 | 1018.6 | 4.40 | below the axis (80.18 ps) | 1223.7 | 996.8 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 4.11 | below the axis (84.68 ps) | 962.5 | 817.0 | 4.50 | below the axis (90.53 ps) | 1014.8 | 850.1 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 4.11 | below the axis (79.21 ps) | 1165.8 | 1008.9 | 4.50 | below the axis (87.29 ps) | 1183.8 | 985.9 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 4.11 | below the axis (85.2 ps) | 962.6 | 817.0 | 4.50 | below the axis (91.08 ps) | 1015.1 | 850.2 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 4.11 | below the axis (87.29 ps) | 1179.2 | 1009.7 | 4.50 | below the axis (97.96 ps) | 1202.0 | 987.7 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 4.11 | below the axis (84.68 ps) | 962.5 | 817.0 | 4.50 | below the axis (89.98 ps) | 1014.6 | 850.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 4.11 | below the axis (69.31 ps) | 1159.7 | 1007.9 | 4.50 | below the axis (75.46 ps) | 1175.1 | 985.2 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.95 | below the axis (63.28 ps) | 984.1 | 824.8 | 4.34 | below the axis (74.1 ps) | 1044.5 | 867.7 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1354.1 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1347.6 | 1028.7 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.95 | below the axis (64.45 ps) | 984.3 | 825.1 | 4.34 | below the axis (75.46 ps) | 1044.6 | 867.3 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1354.1 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1347.6 | 1028.7 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.95 | below the axis (64.45 ps) | 984.3 | 825.1 | 4.34 | below the axis (75.46 ps) | 1044.6 | 867.3 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1354.1 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1347.6 | 1028.7 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 4.01 | below the axis (57.08 ps) | 952.6 | 812.2 | 4.41 | below the axis (66.03 ps) | 1006.0 | 851.9 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1401.1 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1421.8 | 1036.8 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 4.01 | below the axis (58.13 ps) | 953.1 | 811.6 | 4.41 | below the axis (67.24 ps) | 1006.4 | 852.2 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1400.5 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1421.2 | 1036.8 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 4.01 | below the axis (58.13 ps) | 953.1 | 811.6 | 4.41 | below the axis (67.24 ps) | 1006.4 | 852.2 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1400.5 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1421.2 | 1036.8 |
| mux2i_1 | A0 to Y | !A1&!S | low | 4.11 | below the axis (65.23 ps) | 1007.7 | 819.7 | 4.50 | below the axis (76.38 ps) | 1072.4 | 861.9 |
| mux2i_1 | A0 to Y | !A1&!S | high | 4.11 | below the axis (155.4 ps) | 1341.3 | 1044.0 | 4.50 | below the axis (164.1 ps) | 1365.7 | 1024.5 |
| mux2i_1 | A0 to Y | A1&!S | low | 4.11 | below the axis (57.43 ps) | 962.0 | 811.0 | 4.50 | below the axis (66.43 ps) | 1015.8 | 848.1 |
| mux2i_1 | A0 to Y | A1&!S | high | 4.11 | below the axis (173.3 ps) | 1418.6 | 1056.1 | 4.50 | below the axis (180.9 ps) | 1439.8 | 1038.2 |
| mux2i_1 | A1 to Y | !A0&S | low | 4.11 | below the axis (65.63 ps) | 1007.3 | 819.8 | 4.50 | below the axis (76.85 ps) | 1072.1 | 861.3 |
| mux2i_1 | A1 to Y | !A0&S | high | 4.11 | below the axis (155.4 ps) | 1341.3 | 1044.0 | 4.50 | below the axis (164.1 ps) | 1365.7 | 1024.5 |
| mux2i_1 | A1 to Y | A0&S | low | 4.11 | below the axis (57.43 ps) | 962.5 | 811.0 | 4.50 | below the axis (66.43 ps) | 1015.8 | 848.1 |
| mux2i_1 | A1 to Y | A0&S | high | 4.11 | below the axis (173.3 ps) | 1417.9 | 1056.1 | 4.50 | below the axis (180.9 ps) | 1439.1 | 1038.2 |
| mux2i_1 | S to Y | !A0&A1 | low | 8.06 | below the axis (107.3 ps) | 1080.2 | 851.8 | 8.85 | below the axis (126.4 ps) | 1148.4 | 897.0 |
| mux2i_1 | S to Y | !A0&A1 | high | 8.06 | below the axis (297.5 ps) | below the axis (297.5 ps) | 1094.4 | 8.85 | below the axis (314.2 ps) | below the axis (314.2 ps) | 1075.4 |
| mux2i_1 | S to Y | A0&!A1 | low | 8.06 | below the axis (288.6 ps) | below the axis (288.6 ps) | 815.3 | 8.85 | below the axis (304.8 ps) | below the axis (304.8 ps) | 847.6 |
| mux2i_1 | S to Y | A0&!A1 | high | 8.06 | below the axis (131.1 ps) | 1196.8 | 1017.3 | 8.85 | below the axis (150.8 ps) | 1227.0 | 994.7 |
| xnor2_1 | A to Y | !B | low | 7.56 | below the axis (102.9 ps) | 1068.1 | 848.1 | 8.35 | below the axis (120.5 ps) | 1136.6 | 893.8 |
| xnor2_1 | A to Y | !B | high | 7.56 | below the axis (280 ps) | below the axis (280 ps) | 1089.0 | 8.35 | below the axis (297.5 ps) | below the axis (297.5 ps) | 1069.7 |
| xnor2_1 | A to Y | B | low | 7.56 | below the axis (136.8 ps) | 1001.3 | 821.6 | 8.35 | below the axis (144.5 ps) | 1054.1 | 856.8 |
| xnor2_1 | A to Y | B | high | 7.56 | below the axis (119.7 ps) | 1248.0 | 1022.6 | 8.35 | below the axis (132.7 ps) | 1269.1 | 1001.9 |
| xnor2_1 | B to Y | !A | low | 6.88 | below the axis (88.36 ps) | 1025.3 | 832.9 | 7.69 | below the axis (104.1 ps) | 1086.9 | 876.3 |
| xnor2_1 | B to Y | !A | high | 6.88 | below the axis (252.5 ps) | below the axis (252.5 ps) | 1085.5 | 7.69 | below the axis (269.9 ps) | below the axis (269.9 ps) | 1076.3 |
| xnor2_1 | B to Y | A | low | 6.88 | below the axis (125.7 ps) | 990.4 | 820.7 | 7.69 | below the axis (134.4 ps) | 1047.7 | 854.9 |
| xnor2_1 | B to Y | A | high | 6.88 | below the axis (109.3 ps) | 1194.8 | 1011.6 | 7.69 | below the axis (124.2 ps) | 1219.9 | 989.7 |
| nand3b_4 | A_N to Y | B&C | low | 4.11 | below the axis (55.04 ps) | 1047.6 | 836.9 | 4.50 | below the axis (62.14 ps) | 1104.0 | 873.9 |
| nand3b_4 | A_N to Y | B&C | high | 4.11 | below the axis (112 ps) | 1395.8 | 1052.1 | 4.50 | below the axis (121.2 ps) | 1439.1 | 1045.1 |
| nand3b_4 | B to Y | !A_N&C | low | 16.07 | below the axis (87.29 ps) | 1010.6 | 829.3 | 17.64 | below the axis (100.4 ps) | 1069.6 | 870.6 |
| nand3b_4 | B to Y | !A_N&C | high | 16.07 | below the axis (83.16 ps) | 1228.4 | 1025.4 | 17.64 | below the axis (83.66 ps) | 1237.8 | 1004.9 |
| nand3b_4 | C to Y | !A_N&B | low | 16.02 | below the axis (89.44 ps) | 982.6 | 823.5 | 17.57 | below the axis (102.3 ps) | 1035.5 | 863.7 |
| nand3b_4 | C to Y | !A_N&B | high | 16.02 | below the axis (91.08 ps) | 1265.5 | 1034.9 | 17.57 | below the axis (91.08 ps) | 1274.3 | 1014.7 |
| einvp_1 | A to Z | TE | low | 4.11 | below the axis (54.38 ps) | 941.9 | 804.3 | 4.50 | below the axis (63.28 ps) | 996.6 | 842.5 |
| einvp_1 | A to Z | TE | high | 4.11 | below the axis (146.3 ps) | 1302.6 | 1038.0 | 4.50 | below the axis (155.4 ps) | 1325.8 | 1016.9 |
| inv_8 | A to Y | (none) | low | 32.75 | 1214.8 | 897.9 | 802.3 | 35.99 | 1292.1 | 945.2 | 838.2 |
| inv_8 | A to Y | (none) | high | 32.75 | below the axis (72.32 ps) | 1168.2 | 1019.5 | 35.99 | below the axis (74.1 ps) | 1177.1 | 996.1 |

## hd against hdll

Heights at 500 ps and the middle load of each library.

| cell | arc | when | input | hd (mV) | hdll (mV) | hdll - hd (mV) |
|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 852.6 | 892.2 | +39.6 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 1059.9 | 1049.3 | -10.6 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 852.8 | 892.5 | +39.7 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 1063.3 | 1053.9 | -9.4 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 852.6 | 891.9 | +39.3 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 1058.8 | 1048.4 | -10.4 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 848.1 | 886.7 | +38.6 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 1038.8 | 1026.2 | -12.6 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 848.3 | 886.9 | +38.6 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 1042.3 | 1030.3 | -12.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 848.1 | 886.4 | +38.3 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 1037.6 | 1024.8 | -12.8 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 868.3 | 916.2 | +47.9 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 1126.5 | 1109.4 | -17.1 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 868.7 | 916.3 | +47.6 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 1126.5 | 1109.4 | -17.1 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 868.7 | 916.3 | +47.6 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 1126.5 | 1109.4 | -17.1 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 850.6 | 894.8 | +44.2 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 1133.5 | 1130.4 | -3.1 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 850.5 | 895.1 | +44.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 1133.5 | 1130.4 | -3.1 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 850.5 | 895.1 | +44.6 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 1133.5 | 1130.4 | -3.1 |
| mux2i_1 | A0 to Y | !A1&!S | low | 869.3 | 917.6 | +48.3 |
| mux2i_1 | A0 to Y | !A1&!S | high | 1108.6 | 1105.1 | -3.5 |
| mux2i_1 | A0 to Y | A1&!S | low | 849.9 | 891.6 | +41.7 |
| mux2i_1 | A0 to Y | A1&!S | high | 1140.0 | 1137.7 | -2.3 |
| mux2i_1 | A1 to Y | !A0&S | low | 869.2 | 917.7 | +48.5 |
| mux2i_1 | A1 to Y | !A0&S | high | 1108.6 | 1105.1 | -3.5 |
| mux2i_1 | A1 to Y | A0&S | low | 849.9 | 891.6 | +41.7 |
| mux2i_1 | A1 to Y | A0&S | high | 1140.0 | 1137.7 | -2.3 |
| mux2i_1 | S to Y | !A0&A1 | low | 916.4 | 967.6 | +51.2 |
| mux2i_1 | S to Y | !A0&A1 | high | 1211.7 | 1202.4 | -9.3 |
| mux2i_1 | S to Y | A0&!A1 | low | 850.9 | 889.0 | +38.1 |
| mux2i_1 | S to Y | A0&!A1 | high | 1048.4 | 1037.5 | -10.9 |
| xnor2_1 | A to Y | !B | low | 910.6 | 962.3 | +51.7 |
| xnor2_1 | A to Y | !B | high | 1200.7 | 1191.3 | -9.4 |
| xnor2_1 | A to Y | B | low | 861.9 | 902.6 | +40.7 |
| xnor2_1 | A to Y | B | high | 1068.0 | 1059.6 | -8.4 |
| xnor2_1 | B to Y | !A | low | 887.2 | 937.0 | +49.8 |
| xnor2_1 | B to Y | !A | high | 1206.2 | 1220.7 | +14.5 |
| xnor2_1 | B to Y | A | low | 855.5 | 895.8 | +40.3 |
| xnor2_1 | B to Y | A | high | 1045.0 | 1035.4 | -9.6 |
| nand3b_4 | A_N to Y | B&C | low | 891.3 | 933.9 | +42.6 |
| nand3b_4 | A_N to Y | B&C | high | 1135.2 | 1152.8 | +17.6 |
| nand3b_4 | B to Y | !A_N&C | low | 874.6 | 921.1 | +46.5 |
| nand3b_4 | B to Y | !A_N&C | high | 1075.5 | 1066.2 | -9.3 |
| nand3b_4 | C to Y | !A_N&B | low | 864.8 | 909.4 | +44.6 |
| nand3b_4 | C to Y | !A_N&B | high | 1092.6 | 1084.7 | -7.9 |
| einvp_1 | A to Z | TE | low | 839.1 | 882.2 | +43.1 |
| einvp_1 | A to Z | TE | high | 1093.3 | 1087.3 | -6.0 |
| inv_8 | A to Y | (none) | low | 825.4 | 865.3 | +39.9 |
| inv_8 | A to Y | (none) | high | 1052.2 | 1039.4 | -12.8 |

The largest difference is +51.7 mV, on xnor2_1 A to Y when !B, input low.

## Playback

| library | cell | arc | when | input | width (ns) | load (pF) | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.08755 | 0.007718 | 1656.8 | 1626.0 | +1.90% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.632 | 0.002606 | 800.0 | 799.8 | +0.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.3167 | 0.006315 | 908.6 | 907.9 | +0.07% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.1011 | 0.006816 | 1591.4 | 1560.1 | +2.01% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.626 | 0.002606 | 1002.7 | 1002.8 | -0.01% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.7077 | 0.005212 | 1037.5 | 1035.3 | +0.20% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08807 | 0.007718 | 1653.7 | 1623.4 | +1.87% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.635 | 0.002606 | 800.0 | 799.8 | +0.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.318 | 0.006315 | 908.4 | 907.9 | +0.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1011 | 0.006816 | 1646.2 | 1623.4 | +1.41% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.66 | 0.002606 | 1002.8 | 1002.8 | -0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.743 | 0.005212 | 1036.8 | 1034.5 | +0.22% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.08755 | 0.007718 | 1641.6 | 1612.8 | +1.79% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.632 | 0.002606 | 800.4 | 799.8 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.3167 | 0.006315 | 908.5 | 907.9 | +0.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.09095 | 0.006816 | 1601.5 | 1581.2 | +1.29% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.586 | 0.002606 | 1002.7 | 1001.9 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.6702 | 0.005212 | 1039.7 | 1037.1 | +0.25% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.08837 | 0.007594 | 1615.2 | 1576.8 | +2.44% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.628 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.314 | 0.004721 | 894.9 | 893.0 | +0.21% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.08653 | 0.006979 | 1630.1 | 1602.2 | +1.74% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.604 | 0.002669 | 997.2 | 996.7 | +0.05% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.6867 | 0.005337 | 1024.1 | 1022.2 | +0.19% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08892 | 0.007594 | 1612.9 | 1575.0 | +2.40% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.63 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.3154 | 0.004721 | 894.7 | 893.0 | +0.19% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.09521 | 0.006979 | 1628.3 | 1597.0 | +1.96% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.639 | 0.002669 | 997.3 | 997.6 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.7207 | 0.005337 | 1023.9 | 1022.2 | +0.17% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.08837 | 0.007594 | 1605.8 | 1568.9 | +2.35% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.628 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.314 | 0.004721 | 894.8 | 893.0 | +0.21% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.08376 | 0.006979 | 1582.9 | 1554.8 | +1.81% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.556 | 0.002669 | 997.2 | 996.7 | +0.05% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.6423 | 0.005337 | 1025.9 | 1023.9 | +0.19% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06617 | 0.007311 | 1643.5 | 1616.3 | +1.68% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.524 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.2561 | 0.004545 | 954.9 | 958.0 | -0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1849 | 0.007311 | 1650.2 | 1620.7 | +1.82% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 1.006 | 0.004545 | 1060.2 | 1059.1 | +0.11% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06739 | 0.007311 | 1641.9 | 1612.8 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.53 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2594 | 0.004545 | 953.2 | 956.2 | -0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1849 | 0.007311 | 1649.8 | 1620.7 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 1.006 | 0.004545 | 1060.2 | 1059.1 | +0.11% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06739 | 0.007311 | 1641.9 | 1612.8 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.53 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2594 | 0.004545 | 953.2 | 956.2 | -0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1849 | 0.007311 | 1649.8 | 1620.7 | +1.79% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 1.006 | 0.004545 | 1060.2 | 1059.1 | +0.11% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05973 | 0.007424 | 1636.0 | 1607.5 | +1.77% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.487 | 0.002609 | 783.4 | 783.1 | +0.04% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.2382 | 0.004615 | 939.8 | 943.9 | -0.44% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1974 | 0.006822 | 1593.5 | 1590.0 | +0.22% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.9969 | 0.005217 | 1069.6 | 1067.0 | +0.24% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06082 | 0.007424 | 1636.5 | 1605.8 | +1.91% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.493 | 0.002609 | 783.3 | 783.1 | +0.03% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.2413 | 0.004615 | 938.2 | 942.2 | -0.42% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1974 | 0.006822 | 1592.9 | 1590.0 | +0.19% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.9969 | 0.005217 | 1069.6 | 1067.0 | +0.24% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06082 | 0.007424 | 1636.5 | 1605.8 | +1.91% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.493 | 0.002609 | 783.3 | 783.1 | +0.03% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.2413 | 0.004615 | 938.2 | 942.2 | -0.42% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1974 | 0.006822 | 1592.9 | 1590.0 | +0.19% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.9969 | 0.005217 | 1069.6 | 1067.0 | +0.24% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.07898 | 0.00698 | 1536.6 | 1532.8 | +0.25% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 3.535 | 0.002669 | 786.0 | 784.9 | +0.15% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.6231 | 0.005338 | 862.8 | 864.0 | -0.13% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.1829 | 0.00698 | 1583.9 | 1581.2 | +0.17% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 3.844 | 0.002669 | 1014.9 | 1014.3 | +0.07% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.9589 | 0.005338 | 1061.2 | 1058.2 | +0.28% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.0698 | 0.00698 | 1520.2 | 1515.2 | +0.33% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 3.489 | 0.002669 | 785.4 | 784.9 | +0.07% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.5845 | 0.005338 | 852.6 | 853.4 | -0.10% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.2031 | 0.00698 | 1596.0 | 1592.6 | +0.21% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 3.883 | 0.002669 | 1014.7 | 1014.3 | +0.04% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 1.012 | 0.005338 | 1069.6 | 1067.0 | +0.24% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.07944 | 0.00698 | 1533.8 | 1529.3 | +0.30% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 3.537 | 0.002669 | 785.9 | 784.9 | +0.13% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.625 | 0.005338 | 862.6 | 864.0 | -0.16% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.1829 | 0.00698 | 1583.5 | 1580.3 | +0.20% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 3.844 | 0.002669 | 1014.9 | 1014.3 | +0.07% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.9589 | 0.005338 | 1061.2 | 1058.2 | +0.28% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.0698 | 0.00698 | 1522.4 | 1517.0 | +0.35% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 3.489 | 0.002669 | 785.4 | 784.9 | +0.07% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.5845 | 0.005338 | 852.6 | 853.4 | -0.10% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.2031 | 0.00698 | 1595.3 | 1592.6 | +0.17% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 3.883 | 0.002669 | 1014.7 | 1014.3 | +0.04% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 1.012 | 0.005338 | 1069.6 | 1067.0 | +0.24% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.1118 | 0.01492 | 1638.0 | 1600.5 | +2.34% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 3.712 | 0.005242 | 795.6 | 795.4 | +0.02% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.3704 | 0.009275 | 970.7 | 973.8 | -0.32% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.3181 | 0.01492 | 1643.4 | 1611.9 | +1.95% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 4.074 | 0.005242 | 1017.3 | 1016.9 | +0.04% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 1.317 | 0.009275 | 1077.3 | 1076.7 | +0.06% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.291 | 0.01598 | 1603.9 | 1575.9 | +1.78% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 4.062 | 0.005242 | 799.3 | 798.9 | +0.04% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.4577 | 0.01441 | 894.5 | 887.7 | +0.76% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.1364 | 0.01492 | 1639.1 | 1603.1 | +2.24% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 3.784 | 0.005242 | 1003.6 | 1003.7 | -0.01% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.4257 | 0.009275 | 1066.2 | 1062.6 | +0.34% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.1073 | 0.014 | 1628.5 | 1593.5 | +2.20% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.698 | 0.004916 | 795.1 | 794.5 | +0.07% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.3597 | 0.008699 | 967.4 | 970.3 | -0.30% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2997 | 0.014 | 1645.3 | 1614.5 | +1.90% | pass |
| hd | xnor2_1 | A to Y | !B | high | 4.052 | 0.004916 | 1016.9 | 1016.0 | +0.09% | pass |
| hd | xnor2_1 | A to Y | !B | high | 1.279 | 0.008699 | 1075.2 | 1074.0 | +0.11% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1395 | 0.01484 | 1622.5 | 1591.7 | +1.93% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.799 | 0.004916 | 800.4 | 799.8 | +0.08% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.4385 | 0.01192 | 887.1 | 885.9 | +0.13% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.13 | 0.014 | 1637.2 | 1609.3 | +1.73% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.751 | 0.004916 | 1002.8 | 1002.8 | -0.00% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.8432 | 0.008699 | 1031.8 | 1030.1 | +0.17% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.0922 | 0.01274 | 1628.3 | 1591.7 | +2.30% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.643 | 0.004476 | 785.8 | 784.9 | +0.11% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.3235 | 0.007919 | 954.2 | 957.1 | -0.31% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2919 | 0.0117 | 1593.6 | 1590.8 | +0.17% | pass |
| hd | xnor2_1 | B to Y | !A | high | 4.016 | 0.004476 | 1020.4 | 1019.5 | +0.09% | pass |
| hd | xnor2_1 | B to Y | !A | high | 1.217 | 0.008951 | 1087.4 | 1084.6 | +0.26% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1308 | 0.01325 | 1597.5 | 1560.1 | +2.40% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.769 | 0.004476 | 805.0 | 805.1 | -0.01% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.4135 | 0.01085 | 884.8 | 882.4 | +0.27% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1188 | 0.01274 | 1623.3 | 1591.7 | +1.99% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.719 | 0.004476 | 997.3 | 997.6 | -0.03% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.8061 | 0.007919 | 1020.6 | 1019.5 | +0.10% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.06698 | 0.006978 | 1594.6 | 1586.4 | +0.52% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.474 | 0.002668 | 802.5 | 801.6 | +0.12% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.5722 | 0.005336 | 879.0 | 879.8 | -0.09% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1333 | 0.006978 | 1647.1 | 1639.2 | +0.48% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.728 | 0.002668 | 1008.4 | 1008.1 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.8156 | 0.005336 | 1072.3 | 1069.6 | +0.25% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.09107 | 0.02972 | 1625.8 | 1586.4 | +2.48% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.639 | 0.01044 | 801.9 | 800.7 | +0.15% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.3207 | 0.01848 | 938.9 | 940.4 | -0.17% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09993 | 0.02731 | 1602.8 | 1605.8 | -0.18% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.622 | 0.01044 | 999.5 | 999.3 | +0.02% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.7035 | 0.02089 | 1059.7 | 1058.2 | +0.14% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09331 | 0.03085 | 1617.0 | 1578.5 | +2.44% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.647 | 0.01041 | 796.8 | 796.3 | +0.06% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.3262 | 0.02524 | 947.3 | 949.2 | -0.20% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.1091 | 0.02724 | 1612.2 | 1614.5 | -0.15% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01041 | 1005.0 | 1004.6 | +0.04% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.736 | 0.02083 | 1067.9 | 1066.1 | +0.17% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.0662 | 0.006981 | 1512.4 | 1507.3 | +0.33% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.47 | 0.002669 | 783.9 | 784.0 | -0.00% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.5687 | 0.005338 | 845.2 | 846.4 | -0.14% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1725 | 0.006981 | 1578.4 | 1575.9 | +0.16% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.823 | 0.002669 | 1013.9 | 1013.4 | +0.05% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.9311 | 0.005338 | 1056.7 | 1053.8 | +0.27% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.04204 | 0.05567 | 1517.5 | 1519.6 | -0.14% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.304 | 0.02128 | 790.6 | 790.1 | +0.05% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.4492 | 0.04257 | 844.2 | 845.5 | -0.15% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.08728 | 0.05567 | 1586.9 | 1590.8 | -0.25% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.572 | 0.02128 | 1007.6 | 1007.2 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.6561 | 0.04257 | 1050.0 | 1047.7 | +0.23% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.09413 | 0.008478 | 1656.5 | 1630.4 | +1.60% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.659 | 0.002863 | 830.4 | 830.6 | -0.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.3332 | 0.006936 | 945.8 | 945.7 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.1098 | 0.007487 | 1584.3 | 1555.7 | +1.84% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.656 | 0.002863 | 974.1 | 973.8 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.7384 | 0.005725 | 1017.7 | 1015.1 | +0.25% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.0947 | 0.008478 | 1656.2 | 1629.5 | +1.64% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.66 | 0.002863 | 830.8 | 830.6 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.3346 | 0.006936 | 945.7 | 944.8 | +0.09% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1113 | 0.007487 | 1641.8 | 1618.9 | +1.41% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.695 | 0.002863 | 974.3 | 973.8 | +0.05% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.7798 | 0.005725 | 1016.5 | 1014.3 | +0.22% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.09356 | 0.008478 | 1663.6 | 1636.5 | +1.66% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.656 | 0.002863 | 830.8 | 830.6 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.3318 | 0.006936 | 946.4 | 945.7 | +0.07% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.09646 | 0.007487 | 1602.7 | 1584.7 | +1.14% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.609 | 0.002863 | 974.1 | 973.8 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.6908 | 0.005725 | 1021.5 | 1018.7 | +0.28% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.09443 | 0.008328 | 1622.8 | 1592.6 | +1.90% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.651 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.329 | 0.005177 | 933.3 | 931.6 | +0.18% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.09521 | 0.007653 | 1632.0 | 1603.1 | +1.80% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.639 | 0.002926 | 969.3 | 968.6 | +0.08% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.7207 | 0.005852 | 1003.5 | 1001.1 | +0.25% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.095 | 0.008328 | 1622.7 | 1591.7 | +1.95% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.654 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.3304 | 0.005177 | 933.1 | 931.6 | +0.15% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1067 | 0.007653 | 1626.5 | 1595.2 | +1.96% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.68 | 0.002926 | 969.4 | 969.4 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.7632 | 0.005852 | 1002.7 | 1001.1 | +0.16% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.09387 | 0.008328 | 1627.2 | 1596.1 | +1.95% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.65 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.3276 | 0.005177 | 933.7 | 931.6 | +0.22% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.09095 | 0.007653 | 1583.6 | 1558.3 | +1.62% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.586 | 0.002926 | 968.9 | 968.6 | +0.04% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.6702 | 0.005852 | 1006.3 | 1004.6 | +0.17% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07741 | 0.008031 | 1654.7 | 1627.7 | +1.66% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.58 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.286 | 0.004992 | 993.2 | 996.7 | -0.35% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1939 | 0.008031 | 1637.4 | 1610.2 | +1.69% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 1.03 | 0.004992 | 1033.1 | 1031.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07882 | 0.008031 | 1649.8 | 1621.6 | +1.74% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.586 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.2897 | 0.004992 | 991.4 | 994.0 | -0.26% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1939 | 0.008031 | 1637.4 | 1610.2 | +1.69% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 1.03 | 0.004992 | 1033.1 | 1031.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07882 | 0.008031 | 1649.8 | 1621.6 | +1.74% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.586 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.2897 | 0.004992 | 991.4 | 994.0 | -0.26% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1939 | 0.008031 | 1637.4 | 1610.2 | +1.69% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 1.03 | 0.004992 | 1033.1 | 1031.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06903 | 0.008148 | 1642.8 | 1614.5 | +1.75% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.539 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.2639 | 0.005066 | 976.1 | 980.0 | -0.39% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.2056 | 0.007488 | 1597.8 | 1597.9 | -0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 1.018 | 0.005726 | 1052.0 | 1048.5 | +0.33% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07029 | 0.008148 | 1640.2 | 1610.2 | +1.87% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.546 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.2672 | 0.005066 | 974.7 | 978.2 | -0.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.2056 | 0.007488 | 1597.2 | 1597.9 | -0.04% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 1.018 | 0.005726 | 1052.0 | 1048.5 | +0.33% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07029 | 0.008148 | 1640.2 | 1610.2 | +1.87% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.546 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.2672 | 0.005066 | 974.7 | 978.2 | -0.36% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.2056 | 0.007488 | 1597.2 | 1597.9 | -0.04% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 1.018 | 0.005726 | 1052.0 | 1048.5 | +0.33% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.09203 | 0.007652 | 1551.0 | 1546.9 | +0.27% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 3.591 | 0.002926 | 819.4 | 818.3 | +0.14% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.6743 | 0.005852 | 902.5 | 903.5 | -0.12% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1927 | 0.007652 | 1587.4 | 1589.1 | -0.11% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 3.864 | 0.002926 | 984.0 | 983.5 | +0.05% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.9851 | 0.005852 | 1043.6 | 1040.6 | +0.29% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.08038 | 0.007652 | 1530.6 | 1525.8 | +0.32% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 3.541 | 0.002926 | 817.9 | 817.4 | +0.06% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.6288 | 0.005852 | 888.7 | 889.5 | -0.09% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.2117 | 0.007652 | 1598.5 | 1599.6 | -0.07% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 3.898 | 0.002926 | 984.1 | 983.5 | +0.07% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 1.033 | 0.005852 | 1052.8 | 1050.3 | +0.24% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.09257 | 0.007652 | 1548.0 | 1543.4 | +0.30% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 3.593 | 0.002926 | 819.4 | 818.3 | +0.14% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.6763 | 0.005852 | 901.9 | 903.5 | -0.17% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1927 | 0.007652 | 1586.9 | 1588.2 | -0.08% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 3.864 | 0.002926 | 984.0 | 983.5 | +0.05% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.9851 | 0.005852 | 1043.6 | 1040.6 | +0.29% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.08038 | 0.007652 | 1533.2 | 1527.5 | +0.37% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 3.541 | 0.002926 | 817.9 | 817.4 | +0.06% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.6288 | 0.005852 | 888.7 | 889.5 | -0.09% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.2117 | 0.007652 | 1597.9 | 1599.6 | -0.11% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 3.898 | 0.002926 | 984.1 | 983.5 | +0.07% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 1.033 | 0.005852 | 1052.8 | 1050.3 | +0.24% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1315 | 0.01637 | 1640.0 | 1605.8 | +2.13% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 3.771 | 0.005751 | 833.3 | 833.2 | +0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.415 | 0.01017 | 1008.3 | 1010.8 | -0.24% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.3356 | 0.01637 | 1634.5 | 1604.9 | +1.85% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 4.093 | 0.005751 | 984.5 | 984.4 | +0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 1.353 | 0.01017 | 1052.7 | 1052.0 | +0.06% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.3098 | 0.01737 | 1563.2 | 1508.2 | +3.65% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 4.082 | 0.005751 | 827.8 | 827.9 | -0.01% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.7618 | 0.01394 | 868.2 | 865.7 | +0.28% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1567 | 0.01637 | 1629.7 | 1593.5 | +2.27% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 3.833 | 0.005751 | 975.8 | 975.6 | +0.02% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.469 | 0.01017 | 1047.5 | 1043.3 | +0.41% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1254 | 0.01544 | 1643.1 | 1609.3 | +2.10% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.753 | 0.005425 | 832.2 | 832.3 | -0.02% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.4015 | 0.009598 | 1006.5 | 1009.0 | -0.24% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.3181 | 0.01544 | 1634.3 | 1604.9 | +1.83% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 4.074 | 0.005425 | 983.9 | 983.5 | +0.04% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 1.317 | 0.009598 | 1050.4 | 1049.4 | +0.10% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1473 | 0.01638 | 1641.8 | 1615.4 | +1.63% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.818 | 0.005425 | 830.9 | 830.6 | +0.04% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.4555 | 0.01314 | 925.3 | 923.7 | +0.17% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1438 | 0.01544 | 1639.8 | 1611.0 | +1.78% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.788 | 0.005425 | 974.3 | 973.8 | +0.05% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.8871 | 0.009598 | 1009.9 | 1008.1 | +0.18% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1085 | 0.01423 | 1634.0 | 1598.7 | +2.21% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.702 | 0.005001 | 821.2 | 820.9 | +0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.3626 | 0.008848 | 991.6 | 994.9 | -0.33% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.3112 | 0.01308 | 1598.8 | 1599.6 | -0.05% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 4.039 | 0.005001 | 990.0 | 988.8 | +0.13% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 1.256 | 0.01 | 1074.3 | 1072.3 | +0.19% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1398 | 0.01481 | 1612.3 | 1580.3 | +2.03% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.793 | 0.005001 | 834.3 | 834.1 | +0.02% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.4331 | 0.01212 | 922.7 | 920.2 | +0.27% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1348 | 0.01423 | 1622.8 | 1592.6 | +1.90% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.765 | 0.005001 | 969.4 | 969.4 | -0.00% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.8584 | 0.008848 | 998.0 | 996.7 | +0.13% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.07534 | 0.007652 | 1604.3 | 1597.9 | +0.40% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.517 | 0.002926 | 833.6 | 833.2 | +0.05% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.6081 | 0.005851 | 914.5 | 915.8 | -0.14% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1438 | 0.007652 | 1649.9 | 1646.2 | +0.23% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.756 | 0.002926 | 982.9 | 982.6 | +0.03% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.8481 | 0.005851 | 1066.3 | 1065.2 | +0.10% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.1047 | 0.03262 | 1628.5 | 1591.7 | +2.31% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.688 | 0.01146 | 834.8 | 834.1 | +0.09% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.3536 | 0.02028 | 976.0 | 977.3 | -0.13% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.1005 | 0.02998 | 1610.8 | 1618.9 | -0.50% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.623 | 0.01146 | 969.2 | 968.6 | +0.07% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.7056 | 0.02293 | 1046.6 | 1046.8 | -0.02% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.1066 | 0.03382 | 1624.5 | 1588.2 | +2.29% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.695 | 0.01142 | 830.4 | 829.7 | +0.08% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.3583 | 0.02767 | 984.0 | 986.1 | -0.22% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.1091 | 0.02987 | 1617.7 | 1625.1 | -0.45% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01142 | 974.3 | 973.8 | +0.05% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.736 | 0.02284 | 1055.0 | 1054.7 | +0.03% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.07668 | 0.007652 | 1524.5 | 1519.6 | +0.32% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.524 | 0.002926 | 816.2 | 815.6 | +0.07% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.6137 | 0.005851 | 882.9 | 884.2 | -0.15% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1829 | 0.007652 | 1580.0 | 1582.0 | -0.13% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.844 | 0.002926 | 982.6 | 981.7 | +0.09% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.9589 | 0.005851 | 1038.0 | 1035.3 | +0.26% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.04815 | 0.06118 | 1530.1 | 1532.8 | -0.17% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.353 | 0.02339 | 821.7 | 821.8 | -0.00% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.482 | 0.04679 | 881.2 | 883.3 | -0.23% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.08936 | 0.06118 | 1593.8 | 1603.1 | -0.58% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.58 | 0.02339 | 976.8 | 976.5 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.6642 | 0.04679 | 1034.7 | 1033.6 | +0.10% | pass |

The worst hd point is hd nand3b_4 B to Y when !A_N&C, input low, 0.09107 ns, 0.02972 pF: table 1.6258 V, fresh 1.5864 V, +2.48%.
The worst hdll point is hdll mux2i_1 S to Y when A0&!A1, input low, 0.3098 ns, 0.01737 pF: table 1.5632 V, fresh 1.5082 V, +3.65%.

0 table entries hold no flip.

## Cost

| figure | value |
|---|---|
| curves | 108 |
| bisections | 7550 |
| glitch transients | 74128 |
| brackets from neighbours that had to be widened | 0 |
| decks | 0 |
| deck CPU time (s) | 0 |
| stage wall time (s) | 18 |

The tables were made by `bin/mazarc immunity -corner tt_025C_1v80`, and decks found in the deck cache count no time.

## Liberty

OpenSTA reads noise_immunity_low and noise_immunity_high groups under a noise_lut_template with no warning, so the written Liberty carries the tables of each arc state in its timing group as well. A table with a no-flip entry stays in the side model alone. OpenSTA reads a group with an undefined template or an unknown table variable with no warning either, so its silence shows only that the groups do no harm to it, not that it uses them.

Made by `bin/mazarc playback -corner tt_025C_1v80`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, in 1/width on the width axis and in load on the load axis, and heights are interpolated in the same variables. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at 5% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals.
