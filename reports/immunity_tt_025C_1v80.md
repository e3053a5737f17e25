# Noise immunity at tt_025C_1v80

## Curves

Height of the smallest glitch on the related pin that carries the output across its 50% level, at the middle of the three starting loads (fanout 2 of the related pin).

| cell | arc | when | input | hd load (fF) | hd at 50 ps (mV) | hd at 200 ps (mV) | hd at 1000 ps (mV) | hdll load (fF) | hdll at 50 ps (mV) | hdll at 200 ps (mV) | hdll at 1000 ps (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 4.01 | below the axis (85.72 ps) | 968.8 | 816.9 | 4.40 | below the axis (92.19 ps) | 1018.5 | 852.1 |
| o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 4.01 | below the axis (84.17 ps) | 1216.0 | 1018.9 | 4.40 | below the axis (91.63 ps) | 1233.2 | 997.2 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 4.01 | below the axis (86.24 ps) | 969.6 | 817.0 | 4.40 | below the axis (92.75 ps) | 1019.5 | 852.3 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 4.01 | below the axis (92.75 ps) | 1231.7 | 1020.2 | 4.40 | below the axis (102.3 ps) | 1251.3 | 999.5 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 4.01 | below the axis (85.72 ps) | 968.8 | 816.9 | 4.40 | below the axis (91.63 ps) | 1018.3 | 852.1 |
| o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 4.01 | below the axis (75.46 ps) | 1208.8 | 1018.6 | 4.40 | below the axis (80.18 ps) | 1224.3 | 996.8 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 4.11 | below the axis (84.68 ps) | 962.2 | 817.0 | 4.50 | below the axis (90.53 ps) | 1014.7 | 850.1 |
| o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 4.11 | below the axis (79.21 ps) | 1164.3 | 1008.9 | 4.50 | below the axis (87.29 ps) | 1183.6 | 985.9 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 4.11 | below the axis (85.2 ps) | 962.4 | 817.0 | 4.50 | below the axis (91.08 ps) | 1015.0 | 850.2 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 4.11 | below the axis (87.29 ps) | 1178.9 | 1009.7 | 4.50 | below the axis (97.96 ps) | 1202.1 | 987.7 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 4.11 | below the axis (84.68 ps) | 962.2 | 817.0 | 4.50 | below the axis (89.98 ps) | 1014.5 | 850.0 |
| o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 4.11 | below the axis (69.31 ps) | 1157.4 | 1007.9 | 4.50 | below the axis (75.46 ps) | 1174.5 | 985.2 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.95 | below the axis (63.28 ps) | 986.5 | 824.8 | 4.34 | below the axis (74.1 ps) | 1045.9 | 867.7 |
| o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1352.7 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1345.6 | 1028.7 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.95 | below the axis (64.45 ps) | 986.5 | 825.1 | 4.34 | below the axis (75.46 ps) | 1045.8 | 867.3 |
| o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1352.7 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1345.6 | 1028.7 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.95 | below the axis (64.45 ps) | 986.5 | 825.1 | 4.34 | below the axis (75.46 ps) | 1045.8 | 867.3 |
| o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.95 | below the axis (171.3 ps) | 1352.7 | 1054.9 | 4.34 | below the axis (179.8 ps) | 1345.6 | 1028.7 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 4.01 | below the axis (57.08 ps) | 955.8 | 812.2 | 4.41 | below the axis (66.03 ps) | 1007.9 | 851.9 |
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1401.8 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1423.2 | 1036.8 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 4.01 | below the axis (58.13 ps) | 956.2 | 811.6 | 4.41 | below the axis (67.24 ps) | 1008.2 | 852.2 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1401.2 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1422.5 | 1036.8 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 4.01 | below the axis (58.13 ps) | 956.2 | 811.6 | 4.41 | below the axis (67.24 ps) | 1008.2 | 852.2 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 4.01 | below the axis (168.2 ps) | 1401.2 | 1055.7 | 4.41 | below the axis (175.5 ps) | 1422.5 | 1036.8 |
| mux2i_1 | A0 to Y | !A1&!S | low | 4.11 | below the axis (65.23 ps) | 1008.8 | 819.7 | 4.50 | below the axis (76.38 ps) | 1073.2 | 861.9 |
| mux2i_1 | A0 to Y | !A1&!S | high | 4.11 | below the axis (155.4 ps) | 1344.0 | 1044.0 | 4.50 | below the axis (164.1 ps) | 1368.6 | 1024.5 |
| mux2i_1 | A0 to Y | A1&!S | low | 4.11 | below the axis (57.43 ps) | 963.2 | 811.0 | 4.50 | below the axis (66.43 ps) | 1016.7 | 848.1 |
| mux2i_1 | A0 to Y | A1&!S | high | 4.11 | below the axis (173.3 ps) | 1419.5 | 1056.1 | 4.50 | below the axis (180.9 ps) | 1441.2 | 1038.2 |
| mux2i_1 | A1 to Y | !A0&S | low | 4.11 | below the axis (65.63 ps) | 1008.8 | 819.8 | 4.50 | below the axis (76.85 ps) | 1072.9 | 861.3 |
| mux2i_1 | A1 to Y | !A0&S | high | 4.11 | below the axis (155.4 ps) | 1344.0 | 1044.0 | 4.50 | below the axis (164.1 ps) | 1368.6 | 1024.5 |
| mux2i_1 | A1 to Y | A0&S | low | 4.11 | below the axis (57.43 ps) | 963.1 | 811.0 | 4.50 | below the axis (66.43 ps) | 1016.7 | 848.1 |
| mux2i_1 | A1 to Y | A0&S | high | 4.11 | below the axis (173.3 ps) | 1419.1 | 1056.1 | 4.50 | below the axis (180.9 ps) | 1440.5 | 1038.2 |
| mux2i_1 | S to Y | !A0&A1 | low | 8.06 | below the axis (107.3 ps) | 1080.2 | 851.8 | 8.85 | below the axis (126.4 ps) | 1148.4 | 897.0 |
| mux2i_1 | S to Y | !A0&A1 | high | 8.06 | below the axis (297.5 ps) | below the axis (297.5 ps) | 1094.4 | 8.85 | below the axis (314.2 ps) | below the axis (314.2 ps) | 1075.4 |
| mux2i_1 | S to Y | A0&!A1 | low | 8.06 | below the axis (288.6 ps) | below the axis (288.6 ps) | 815.3 | 8.85 | below the axis (304.8 ps) | below the axis (304.8 ps) | 847.6 |
| mux2i_1 | S to Y | A0&!A1 | high | 8.06 | below the axis (131.1 ps) | 1195.0 | 1017.3 | 8.85 | below the axis (150.8 ps) | 1227.0 | 994.7 |
| xnor2_1 | A to Y | !B | low | 7.56 | below the axis (102.9 ps) | 1068.1 | 848.1 | 8.35 | below the axis (120.5 ps) | 1136.6 | 893.8 |
| xnor2_1 | A to Y | !B | high | 7.56 | below the axis (280 ps) | below the axis (280 ps) | 1089.0 | 8.35 | below the axis (297.5 ps) | below the axis (297.5 ps) | 1069.7 |
| xnor2_1 | A to Y | B | low | 7.56 | below the axis (136.8 ps) | 1000.6 | 821.6 | 8.35 | below the axis (144.5 ps) | 1053.9 | 856.8 |
| xnor2_1 | A to Y | B | high | 7.56 | below the axis (119.7 ps) | 1248.0 | 1022.6 | 8.35 | below the axis (132.7 ps) | 1269.1 | 1001.9 |
| xnor2_1 | B to Y | !A | low | 6.88 | below the axis (88.36 ps) | 1025.3 | 832.9 | 7.69 | below the axis (104.1 ps) | 1086.9 | 876.3 |
| xnor2_1 | B to Y | !A | high | 6.88 | below the axis (252.5 ps) | below the axis (252.5 ps) | 1085.5 | 7.69 | below the axis (269.9 ps) | below the axis (269.9 ps) | 1076.3 |
| xnor2_1 | B to Y | A | low | 6.88 | below the axis (125.7 ps) | 988.2 | 820.7 | 7.69 | below the axis (134.4 ps) | 1046.3 | 854.9 |
| xnor2_1 | B to Y | A | high | 6.88 | below the axis (109.3 ps) | 1193.9 | 1011.6 | 7.69 | below the axis (124.2 ps) | 1219.4 | 989.7 |
| nand3b_4 | A_N to Y | B&C | low | 4.11 | below the axis (55.04 ps) | 1050.0 | 836.9 | 4.50 | below the axis (62.14 ps) | 1106.2 | 873.9 |
| nand3b_4 | A_N to Y | B&C | high | 4.11 | below the axis (112 ps) | 1394.7 | 1052.1 | 4.50 | below the axis (121.2 ps) | 1439.8 | 1045.1 |
| nand3b_4 | B to Y | !A_N&C | low | 16.07 | below the axis (87.29 ps) | 1010.7 | 829.3 | 17.64 | below the axis (100.4 ps) | 1069.6 | 870.6 |
| nand3b_4 | B to Y | !A_N&C | high | 16.07 | below the axis (83.16 ps) | 1228.9 | 1025.4 | 17.64 | below the axis (83.66 ps) | 1238.8 | 1004.9 |
| nand3b_4 | C to Y | !A_N&B | low | 16.02 | below the axis (89.44 ps) | 982.6 | 823.5 | 17.57 | below the axis (102.3 ps) | 1035.5 | 863.7 |
| nand3b_4 | C to Y | !A_N&B | high | 16.02 | below the axis (91.08 ps) | 1265.6 | 1034.9 | 17.57 | below the axis (91.08 ps) | 1274.5 | 1014.7 |
| einvp_1 | A to Z | TE | low | 4.11 | below the axis (54.38 ps) | 943.0 | 804.3 | 4.50 | below the axis (63.28 ps) | 997.5 | 842.5 |
| einvp_1 | A to Z | TE | high | 4.11 | below the axis (146.3 ps) | 1306.2 | 1038.0 | 4.50 | below the axis (155.4 ps) | 1330.3 | 1016.9 |
| inv_8 | A to Y | (none) | low | 32.75 | 1215.5 | 898.6 | 802.3 | 35.99 | 1292.6 | 946.2 | 838.2 |
| inv_8 | A to Y | (none) | high | 32.75 | below the axis (72.32 ps) | 1168.2 | 1019.5 | 35.99 | below the axis (74.1 ps) | 1178.9 | 996.1 |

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
| o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 1131.5 | 1129.2 | -2.3 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 850.5 | 895.1 | +44.6 |
| o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 1131.5 | 1129.2 | -2.3 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 850.5 | 895.1 | +44.6 |
| o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 1131.5 | 1129.2 | -2.3 |
| mux2i_1 | A0 to Y | !A1&!S | low | 869.3 | 917.6 | +48.3 |
| mux2i_1 | A0 to Y | !A1&!S | high | 1107.6 | 1104.4 | -3.2 |
| mux2i_1 | A0 to Y | A1&!S | low | 849.9 | 891.6 | +41.7 |
| mux2i_1 | A0 to Y | A1&!S | high | 1138.8 | 1137.7 | -1.1 |
| mux2i_1 | A1 to Y | !A0&S | low | 869.2 | 917.7 | +48.5 |
| mux2i_1 | A1 to Y | !A0&S | high | 1107.6 | 1104.4 | -3.2 |
| mux2i_1 | A1 to Y | A0&S | low | 849.9 | 891.6 | +41.7 |
| mux2i_1 | A1 to Y | A0&S | high | 1138.8 | 1137.7 | -1.1 |
| mux2i_1 | S to Y | !A0&A1 | low | 916.4 | 968.0 | +51.6 |
| mux2i_1 | S to Y | !A0&A1 | high | 1211.7 | 1202.4 | -9.3 |
| mux2i_1 | S to Y | A0&!A1 | low | 850.8 | 888.7 | +37.9 |
| mux2i_1 | S to Y | A0&!A1 | high | 1047.5 | 1035.6 | -11.9 |
| xnor2_1 | A to Y | !B | low | 910.6 | 962.5 | +51.9 |
| xnor2_1 | A to Y | !B | high | 1200.7 | 1191.3 | -9.4 |
| xnor2_1 | A to Y | B | low | 861.7 | 902.3 | +40.6 |
| xnor2_1 | A to Y | B | high | 1067.7 | 1059.2 | -8.5 |
| xnor2_1 | B to Y | !A | low | 887.2 | 937.0 | +49.8 |
| xnor2_1 | B to Y | !A | high | 1206.2 | 1220.7 | +14.5 |
| xnor2_1 | B to Y | A | low | 855.1 | 895.2 | +40.1 |
| xnor2_1 | B to Y | A | high | 1044.9 | 1034.7 | -10.2 |
| nand3b_4 | A_N to Y | B&C | low | 891.3 | 933.9 | +42.6 |
| nand3b_4 | A_N to Y | B&C | high | 1135.3 | 1153.4 | +18.1 |
| nand3b_4 | B to Y | !A_N&C | low | 874.6 | 921.1 | +46.5 |
| nand3b_4 | B to Y | !A_N&C | high | 1075.5 | 1066.2 | -9.3 |
| nand3b_4 | C to Y | !A_N&B | low | 864.8 | 909.4 | +44.6 |
| nand3b_4 | C to Y | !A_N&B | high | 1092.6 | 1084.7 | -7.9 |
| einvp_1 | A to Z | TE | low | 839.1 | 882.2 | +43.1 |
| einvp_1 | A to Z | TE | high | 1092.2 | 1086.2 | -6.0 |
| inv_8 | A to Y | (none) | low | 825.4 | 865.3 | +39.9 |
| inv_8 | A to Y | (none) | high | 1052.2 | 1039.4 | -12.8 |

The largest difference is +51.9 mV, on xnor2_1 A to Y when !B, input low.

## Playback

The side model read in 1/width and linearly in load.

| library | cell | arc | when | input | width (ns) | load (pF) | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.08755 | 0.007718 | 1656.8 | 1626.0 | +1.90% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.632 | 0.002606 | 800.0 | 799.8 | +0.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.24 | 0.006315 | 952.2 | 951.9 | +0.04% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09187 | 0.006816 | 1655.3 | 1634.8 | +1.25% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.626 | 0.002606 | 1002.7 | 1002.8 | -0.01% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.3625 | 0.005212 | 1101.0 | 1100.4 | +0.05% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08807 | 0.007718 | 1653.7 | 1623.4 | +1.87% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.635 | 0.002606 | 800.0 | 799.8 | +0.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2411 | 0.006315 | 951.8 | 951.9 | -0.01% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09673 | 0.006816 | 1683.2 | 1665.5 | +1.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.66 | 0.002606 | 1002.8 | 1002.8 | -0.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.3864 | 0.005212 | 1097.6 | 1096.9 | +0.07% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.08755 | 0.007718 | 1641.6 | 1612.8 | +1.79% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.632 | 0.002606 | 800.4 | 799.8 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.24 | 0.006315 | 951.7 | 951.9 | -0.02% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08249 | 0.006816 | 1666.7 | 1654.1 | +0.76% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.586 | 0.002606 | 1002.7 | 1001.9 | +0.08% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.3374 | 0.005212 | 1108.2 | 1107.4 | +0.07% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.08837 | 0.007594 | 1615.2 | 1576.8 | +2.44% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.628 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2378 | 0.004721 | 934.6 | 934.3 | +0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.08271 | 0.006979 | 1668.3 | 1645.3 | +1.39% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.604 | 0.002669 | 997.2 | 996.7 | +0.05% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2261 | 0.005337 | 1146.9 | 1147.0 | -0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08892 | 0.007594 | 1612.9 | 1575.0 | +2.40% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.63 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.239 | 0.004721 | 934.1 | 933.4 | +0.07% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.09107 | 0.006979 | 1667.6 | 1642.7 | +1.52% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.639 | 0.002669 | 997.3 | 997.6 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2434 | 0.005337 | 1142.2 | 1142.6 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.08837 | 0.007594 | 1605.8 | 1568.9 | +2.35% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.628 | 0.002669 | 804.8 | 805.1 | -0.03% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2378 | 0.004721 | 934.4 | 934.3 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.07585 | 0.006979 | 1649.7 | 1632.1 | +1.08% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.556 | 0.002669 | 997.2 | 996.7 | +0.05% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.319 | 0.005337 | 1083.1 | 1081.9 | +0.11% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06617 | 0.007311 | 1643.5 | 1616.3 | +1.68% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.524 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.1904 | 0.004545 | 1009.7 | 1010.8 | -0.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1779 | 0.007311 | 1683.0 | 1663.8 | +1.16% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.5124 | 0.004545 | 1134.7 | 1134.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06739 | 0.007311 | 1641.9 | 1612.8 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.53 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.1932 | 0.004545 | 1007.1 | 1008.1 | -0.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1779 | 0.007311 | 1682.5 | 1663.8 | +1.12% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.5124 | 0.004545 | 1134.7 | 1134.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06739 | 0.007311 | 1641.9 | 1612.8 | +1.80% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.53 | 0.002569 | 792.0 | 791.0 | +0.13% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.1932 | 0.004545 | 1007.1 | 1008.1 | -0.10% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1779 | 0.007311 | 1682.5 | 1663.8 | +1.12% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | 1014.3 | 1014.3 | +0.01% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.5124 | 0.004545 | 1134.7 | 1134.7 | +0.00% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05973 | 0.007424 | 1636.0 | 1607.5 | +1.77% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.487 | 0.002609 | 783.4 | 783.1 | +0.04% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.176 | 0.004615 | 993.1 | 994.0 | -0.09% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1816 | 0.006822 | 1647.9 | 1645.3 | +0.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.5703 | 0.005217 | 1138.5 | 1136.4 | +0.18% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06082 | 0.007424 | 1636.5 | 1605.8 | +1.91% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.493 | 0.002609 | 783.3 | 783.1 | +0.03% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1785 | 0.004615 | 990.9 | 992.3 | -0.14% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1816 | 0.006822 | 1647.1 | 1644.4 | +0.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.5703 | 0.005217 | 1138.5 | 1136.4 | +0.18% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06082 | 0.007424 | 1636.5 | 1605.8 | +1.91% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.493 | 0.002609 | 783.3 | 783.1 | +0.03% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1785 | 0.004615 | 990.9 | 992.3 | -0.14% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1816 | 0.006822 | 1647.1 | 1644.4 | +0.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | 1018.8 | 1018.7 | +0.01% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.5703 | 0.005217 | 1138.5 | 1136.4 | +0.18% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.07145 | 0.00698 | 1613.0 | 1611.0 | +0.12% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 3.535 | 0.002669 | 786.0 | 784.9 | +0.15% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.3065 | 0.005338 | 954.2 | 955.4 | -0.13% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.168 | 0.00698 | 1638.5 | 1635.7 | +0.17% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 3.844 | 0.002669 | 1014.9 | 1014.3 | +0.07% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.5416 | 0.005338 | 1126.6 | 1125.0 | +0.14% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.06301 | 0.00698 | 1597.1 | 1594.3 | +0.17% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 3.489 | 0.002669 | 785.4 | 784.9 | +0.07% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.2818 | 0.005338 | 936.2 | 937.8 | -0.17% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.187 | 0.00698 | 1650.0 | 1647.1 | +0.18% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 3.883 | 0.002669 | 1014.7 | 1014.3 | +0.04% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.5814 | 0.005338 | 1141.6 | 1140.8 | +0.07% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.07188 | 0.00698 | 1610.0 | 1607.5 | +0.15% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 3.537 | 0.002669 | 785.9 | 784.9 | +0.13% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.3077 | 0.005338 | 953.3 | 955.4 | -0.22% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.168 | 0.00698 | 1638.0 | 1635.7 | +0.14% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 3.844 | 0.002669 | 1014.9 | 1014.3 | +0.07% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.5416 | 0.005338 | 1126.6 | 1125.0 | +0.14% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.06301 | 0.00698 | 1599.2 | 1597.0 | +0.14% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 3.489 | 0.002669 | 785.4 | 784.9 | +0.07% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.2818 | 0.005338 | 936.1 | 937.8 | -0.18% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.187 | 0.00698 | 1649.5 | 1647.1 | +0.14% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 3.883 | 0.002669 | 1014.7 | 1014.3 | +0.04% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.5814 | 0.005338 | 1141.6 | 1140.8 | +0.07% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.1118 | 0.01492 | 1638.0 | 1600.5 | +2.34% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 3.712 | 0.005242 | 795.6 | 795.4 | +0.02% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.4251 | 0.009275 | 950.6 | 951.9 | -0.13% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.3075 | 0.01492 | 1672.9 | 1649.7 | +1.40% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 4.074 | 0.005242 | 1017.3 | 1016.9 | +0.04% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.7493 | 0.009275 | 1149.5 | 1149.6 | -0.01% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.291 | 0.01598 | 1603.9 | 1575.9 | +1.78% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 4.062 | 0.005242 | 799.3 | 798.9 | +0.04% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.4827 | 0.01441 | 879.3 | 878.0 | +0.14% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.1364 | 0.01492 | 1639.1 | 1603.1 | +2.24% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 3.784 | 0.005242 | 1003.6 | 1003.7 | -0.01% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.3316 | 0.009275 | 1092.9 | 1091.6 | +0.12% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.1073 | 0.014 | 1628.5 | 1593.5 | +2.20% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.698 | 0.004916 | 795.1 | 794.5 | +0.07% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.4136 | 0.008699 | 947.4 | 948.3 | -0.10% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2895 | 0.014 | 1675.5 | 1652.3 | +1.40% | pass |
| hd | xnor2_1 | A to Y | !B | high | 4.052 | 0.004916 | 1016.9 | 1016.0 | +0.09% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.7187 | 0.008699 | 1147.8 | 1147.9 | -0.01% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1395 | 0.01484 | 1622.5 | 1591.7 | +1.93% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.799 | 0.004916 | 800.4 | 799.8 | +0.08% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.3425 | 0.01192 | 918.9 | 918.5 | +0.05% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1246 | 0.014 | 1676.7 | 1658.5 | +1.09% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.751 | 0.004916 | 1002.8 | 1002.8 | -0.00% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.4567 | 0.008699 | 1080.9 | 1079.3 | +0.15% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.0922 | 0.01274 | 1628.3 | 1591.7 | +2.30% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.643 | 0.004476 | 785.8 | 784.9 | +0.11% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.3743 | 0.007919 | 934.3 | 936.0 | -0.18% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2708 | 0.0117 | 1642.1 | 1639.2 | +0.18% | pass |
| hd | xnor2_1 | B to Y | !A | high | 4.016 | 0.004476 | 1020.4 | 1019.5 | +0.09% | pass |
| hd | xnor2_1 | B to Y | !A | high | 1.217 | 0.008951 | 1087.4 | 1084.6 | +0.26% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1282 | 0.01325 | 1638.9 | 1614.5 | +1.51% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.769 | 0.004476 | 805.0 | 805.1 | -0.01% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.3212 | 0.01085 | 916.9 | 915.8 | +0.12% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1139 | 0.01274 | 1664.9 | 1644.4 | +1.24% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.719 | 0.004476 | 997.3 | 997.6 | -0.03% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.2888 | 0.007919 | 1116.8 | 1116.2 | +0.05% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.06043 | 0.006978 | 1679.3 | 1676.1 | +0.19% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.474 | 0.002668 | 802.5 | 801.6 | +0.12% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.274 | 0.005336 | 983.5 | 984.4 | -0.09% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1217 | 0.006978 | 1709.7 | 1706.8 | +0.17% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.728 | 0.002668 | 1008.4 | 1008.1 | +0.03% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.4372 | 0.005336 | 1164.7 | 1165.4 | -0.06% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.09107 | 0.02972 | 1625.8 | 1586.4 | +2.48% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.639 | 0.01044 | 801.9 | 800.7 | +0.15% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.3712 | 0.01848 | 918.3 | 919.3 | -0.11% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09077 | 0.02731 | 1660.0 | 1660.3 | -0.01% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.622 | 0.01044 | 999.5 | 999.3 | +0.02% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.3596 | 0.02089 | 1141.5 | 1143.5 | -0.17% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09134 | 0.03085 | 1653.8 | 1632.1 | +1.33% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.647 | 0.01041 | 796.8 | 796.3 | +0.06% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.248 | 0.02524 | 996.0 | 996.7 | -0.07% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.09928 | 0.02724 | 1669.1 | 1669.0 | +0.00% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01041 | 1005.0 | 1004.6 | +0.04% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.3818 | 0.02083 | 1152.8 | 1154.0 | -0.10% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.05971 | 0.006981 | 1589.5 | 1586.4 | +0.19% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.47 | 0.002669 | 783.9 | 784.0 | -0.00% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.2718 | 0.005338 | 926.4 | 928.1 | -0.19% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1583 | 0.006981 | 1633.3 | 1631.2 | +0.13% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.823 | 0.002669 | 1013.9 | 1013.4 | +0.05% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.5207 | 0.005338 | 1118.8 | 1117.1 | +0.15% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03764 | 0.05567 | 1598.4 | 1601.4 | -0.18% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.304 | 0.02128 | 790.6 | 790.1 | +0.05% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.1995 | 0.04257 | 924.6 | 927.2 | -0.29% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.07909 | 0.05567 | 1645.1 | 1646.2 | -0.07% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.572 | 0.02128 | 1007.6 | 1007.2 | +0.03% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.3281 | 0.04257 | 1119.9 | 1120.6 | -0.06% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.09413 | 0.008478 | 1656.5 | 1630.4 | +1.60% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.659 | 0.002863 | 830.4 | 830.6 | -0.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2537 | 0.006936 | 990.0 | 989.6 | +0.04% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09987 | 0.007487 | 1648.1 | 1627.7 | +1.25% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.656 | 0.002863 | 974.1 | 973.8 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.3833 | 0.005725 | 1090.9 | 1090.7 | +0.02% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.0947 | 0.008478 | 1656.2 | 1629.5 | +1.64% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.66 | 0.002863 | 830.8 | 830.6 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2549 | 0.006936 | 989.7 | 989.6 | +0.00% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1113 | 0.007487 | 1641.8 | 1618.9 | +1.41% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.695 | 0.002863 | 974.3 | 973.8 | +0.05% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.412 | 0.005725 | 1086.1 | 1085.5 | +0.06% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.09356 | 0.008478 | 1663.6 | 1636.5 | +1.66% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.656 | 0.002863 | 830.8 | 830.6 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2526 | 0.006936 | 990.6 | 990.5 | +0.01% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08758 | 0.007487 | 1668.3 | 1655.9 | +0.75% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.609 | 0.002863 | 974.1 | 973.8 | +0.03% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.3511 | 0.005725 | 1101.9 | 1102.1 | -0.03% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.09443 | 0.008328 | 1622.8 | 1592.6 | +1.90% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.651 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2502 | 0.005177 | 974.5 | 973.8 | +0.07% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.09107 | 0.007653 | 1670.1 | 1644.4 | +1.56% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.639 | 0.002926 | 969.3 | 968.6 | +0.08% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2434 | 0.005852 | 1144.3 | 1145.2 | -0.08% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.095 | 0.008328 | 1622.7 | 1591.7 | +1.95% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.654 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2514 | 0.005177 | 974.0 | 973.8 | +0.01% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1021 | 0.007653 | 1665.5 | 1639.2 | +1.61% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.68 | 0.002926 | 969.4 | 969.4 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2658 | 0.005852 | 1136.4 | 1136.4 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.09387 | 0.008328 | 1627.2 | 1596.1 | +1.95% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.65 | 0.002926 | 834.1 | 834.1 | -0.00% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2492 | 0.005177 | 975.1 | 974.7 | +0.04% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.08249 | 0.007653 | 1650.8 | 1633.0 | +1.09% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.586 | 0.002926 | 968.9 | 968.6 | +0.04% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.3374 | 0.005852 | 1074.6 | 1074.0 | +0.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07741 | 0.008031 | 1654.7 | 1627.7 | +1.66% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.58 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.3334 | 0.004992 | 972.2 | 973.8 | -0.17% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1866 | 0.008031 | 1671.9 | 1655.0 | +1.02% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.5297 | 0.004992 | 1112.9 | 1113.6 | -0.06% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07882 | 0.008031 | 1649.8 | 1621.6 | +1.74% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.586 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.3374 | 0.004992 | 970.8 | 972.1 | -0.13% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1866 | 0.008031 | 1671.9 | 1655.0 | +1.02% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.5297 | 0.004992 | 1112.9 | 1113.6 | -0.06% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07882 | 0.008031 | 1649.8 | 1621.6 | +1.74% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.586 | 0.002822 | 828.0 | 827.9 | +0.01% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.3374 | 0.004992 | 970.8 | 972.1 | -0.13% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1866 | 0.008031 | 1671.9 | 1655.0 | +1.02% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | 981.0 | 980.0 | +0.10% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.5297 | 0.004992 | 1112.9 | 1113.6 | -0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06903 | 0.008148 | 1642.8 | 1614.5 | +1.75% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.539 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.309 | 0.005066 | 956.0 | 958.0 | -0.21% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1894 | 0.007488 | 1652.1 | 1651.5 | +0.04% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.5862 | 0.005726 | 1132.1 | 1131.2 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07029 | 0.008148 | 1640.2 | 1610.2 | +1.87% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.546 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.3127 | 0.005066 | 954.8 | 956.2 | -0.15% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1894 | 0.007488 | 1651.5 | 1651.5 | -0.00% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.5862 | 0.005726 | 1132.1 | 1131.2 | +0.08% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07029 | 0.008148 | 1640.2 | 1610.2 | +1.87% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.546 | 0.002863 | 817.6 | 817.4 | +0.03% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.3127 | 0.005066 | 954.8 | 956.2 | -0.15% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1894 | 0.007488 | 1651.5 | 1651.5 | -0.00% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | 987.6 | 987.0 | +0.06% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.5862 | 0.005726 | 1132.1 | 1131.2 | +0.08% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.08348 | 0.007652 | 1623.1 | 1620.7 | +0.15% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 3.591 | 0.002926 | 819.4 | 818.3 | +0.14% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.3401 | 0.005852 | 992.6 | 994.0 | -0.14% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1773 | 0.007652 | 1641.7 | 1641.8 | -0.01% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 3.864 | 0.002926 | 984.0 | 983.5 | +0.05% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.5611 | 0.005852 | 1119.7 | 1119.7 | -0.01% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.07274 | 0.007652 | 1603.2 | 1600.5 | +0.17% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 3.541 | 0.002926 | 817.9 | 817.4 | +0.06% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.3102 | 0.005852 | 971.3 | 972.9 | -0.17% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.1951 | 0.007652 | 1652.7 | 1652.3 | +0.02% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 3.898 | 0.002926 | 984.1 | 983.5 | +0.07% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 1.033 | 0.005852 | 1052.8 | 1050.3 | +0.24% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.08398 | 0.007652 | 1619.9 | 1617.2 | +0.17% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 3.593 | 0.002926 | 819.4 | 818.3 | +0.14% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.3414 | 0.005852 | 992.1 | 993.2 | -0.10% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1773 | 0.007652 | 1641.2 | 1640.9 | +0.01% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 3.864 | 0.002926 | 984.0 | 983.5 | +0.05% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.5611 | 0.005852 | 1119.7 | 1119.7 | -0.01% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.07274 | 0.007652 | 1605.8 | 1603.1 | +0.17% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 3.541 | 0.002926 | 817.9 | 817.4 | +0.06% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.3102 | 0.005852 | 971.3 | 972.9 | -0.17% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.1951 | 0.007652 | 1652.0 | 1651.5 | +0.03% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 3.898 | 0.002926 | 984.1 | 983.5 | +0.07% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 1.033 | 0.005852 | 1052.8 | 1050.3 | +0.24% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1315 | 0.01637 | 1640.0 | 1605.8 | +2.13% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 3.771 | 0.005751 | 833.3 | 833.2 | +0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.4731 | 0.01017 | 989.1 | 990.5 | -0.15% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.3246 | 0.01637 | 1665.7 | 1643.6 | +1.35% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 4.093 | 0.005751 | 984.5 | 984.4 | +0.01% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.7779 | 0.01017 | 1129.1 | 1130.3 | -0.11% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.3073 | 0.01737 | 1602.9 | 1563.6 | +2.52% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 4.082 | 0.005751 | 827.8 | 827.9 | -0.01% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.5049 | 0.01394 | 906.8 | 905.3 | +0.16% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1567 | 0.01637 | 1629.7 | 1593.5 | +2.27% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 3.833 | 0.005751 | 975.8 | 975.6 | +0.02% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.3687 | 0.01017 | 1077.1 | 1075.8 | +0.12% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1254 | 0.01544 | 1643.1 | 1609.3 | +2.10% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.753 | 0.005425 | 832.2 | 832.3 | -0.02% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.4587 | 0.009598 | 987.1 | 987.9 | -0.08% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.3181 | 0.01544 | 1634.3 | 1604.9 | +1.83% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 4.074 | 0.005425 | 983.9 | 983.5 | +0.04% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 1.317 | 0.009598 | 1050.4 | 1049.4 | +0.10% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1473 | 0.01638 | 1641.8 | 1615.4 | +1.63% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.818 | 0.005425 | 830.9 | 830.6 | +0.04% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.3571 | 0.01314 | 958.2 | 957.1 | +0.12% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.138 | 0.01544 | 1679.6 | 1659.4 | +1.22% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.788 | 0.005425 | 974.3 | 973.8 | +0.05% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.4885 | 0.009598 | 1065.3 | 1064.3 | +0.09% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1085 | 0.01423 | 1634.0 | 1598.7 | +2.21% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.702 | 0.005001 | 821.2 | 820.9 | +0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.4167 | 0.008848 | 972.8 | 973.8 | -0.11% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.2891 | 0.01308 | 1647.0 | 1647.1 | -0.01% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 4.039 | 0.005001 | 990.0 | 988.8 | +0.13% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 1.256 | 0.01 | 1074.3 | 1072.3 | +0.19% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1398 | 0.01481 | 1612.3 | 1580.3 | +2.03% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.793 | 0.005001 | 834.3 | 834.1 | +0.02% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.3379 | 0.01212 | 956.1 | 955.4 | +0.08% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1293 | 0.01423 | 1664.4 | 1643.6 | +1.27% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.765 | 0.005001 | 969.4 | 969.4 | -0.00% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.3183 | 0.008848 | 1105.2 | 1104.8 | +0.04% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.06811 | 0.007652 | 1684.8 | 1682.2 | +0.15% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.517 | 0.002926 | 833.6 | 833.2 | +0.05% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.2968 | 0.005851 | 1018.4 | 1019.5 | -0.12% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1316 | 0.007652 | 1710.6 | 1708.6 | +0.12% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.756 | 0.002926 | 982.9 | 982.6 | +0.03% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.4603 | 0.005851 | 1175.3 | 1176.0 | -0.06% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.1047 | 0.03262 | 1628.5 | 1591.7 | +2.31% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.688 | 0.01146 | 834.8 | 834.1 | +0.09% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.407 | 0.02028 | 956.2 | 956.2 | -0.00% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.09131 | 0.02998 | 1667.9 | 1670.8 | -0.17% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.623 | 0.01146 | 969.2 | 968.6 | +0.07% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.3611 | 0.02293 | 1142.3 | 1146.1 | -0.33% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.1044 | 0.03382 | 1659.6 | 1637.4 | +1.36% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.695 | 0.01142 | 830.4 | 829.7 | +0.08% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.3583 | 0.02767 | 984.0 | 986.1 | -0.22% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.09928 | 0.02987 | 1674.0 | 1677.0 | -0.17% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01142 | 974.3 | 973.8 | +0.05% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.3818 | 0.02284 | 1153.7 | 1156.6 | -0.25% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.06934 | 0.007652 | 1597.3 | 1594.3 | +0.18% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.524 | 0.002926 | 816.2 | 815.6 | +0.07% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.3004 | 0.005851 | 963.0 | 965.0 | -0.21% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.168 | 0.007652 | 1634.6 | 1634.8 | -0.01% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.844 | 0.002926 | 982.6 | 981.7 | +0.09% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.5416 | 0.005851 | 1110.4 | 1110.9 | -0.04% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.0432 | 0.06118 | 1606.8 | 1609.3 | -0.16% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.353 | 0.02339 | 821.7 | 821.8 | -0.00% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.2187 | 0.04679 | 961.4 | 964.2 | -0.29% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.08102 | 0.06118 | 1651.4 | 1655.9 | -0.27% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.58 | 0.02339 | 976.8 | 976.5 | +0.03% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.3334 | 0.04679 | 1119.3 | 1122.4 | -0.28% | pass |

The worst hd point is hd nand3b_4 B to Y when !A_N&C, input low, 0.09107 ns, 0.02972 pF: table 1.6258 V, fresh 1.5864 V, +2.48%.
The worst hdll point is hdll mux2i_1 S to Y when A0&!A1, input low, 0.3073 ns, 0.01737 pF: table 1.6029 V, fresh 1.5636 V, +2.52%.

0 table entries hold no flip.

## Liberty read linearly

The noise_immunity groups of the written Liberty (build/liberty) read linearly in width and in load, as a Liberty reader interpolates them, against the same fresh bisections. The table points are the side model's playback points and, in every table, the middle in width of the first width interval at 0.7 of the last load interval and of the second width interval at 0.3 of the first load interval. The fixed points come from the fixed list, 2 of whose 6 points lie on the tables judged here.

| library | cell | arc | when | input | width (ns) | load (pF) | point | table (mV) | bisection (mV) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.08755 | 0.007718 | table | 1659.9 | 1626.0 | +2.09% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.632 | 0.002606 | table | 800.5 | 799.8 | +0.09% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.24 | 0.006315 | table | 956.9 | 951.9 | +0.53% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.08893 | 0.007718 | table | 1615.6 | 1582.9 | +2.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.09585 | 0.002606 | table | 1154.6 | 1152.2 | +0.20% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09187 | 0.006816 | table | 1672.2 | 1634.8 | +2.29% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.626 | 0.002606 | table | 1003.2 | 1002.8 | +0.04% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.3625 | 0.005212 | table | 1110.0 | 1100.4 | +0.87% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.1005 | 0.006816 | table | 1602.6 | 1564.5 | +2.44% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.1537 | 0.002606 | table | 1292.7 | 1276.2 | +1.29% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08807 | 0.007718 | table | 1656.8 | 1623.4 | +2.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.635 | 0.002606 | table | 800.5 | 799.8 | +0.09% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2411 | 0.006315 | table | 956.4 | 951.9 | +0.48% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.08944 | 0.007718 | table | 1612.8 | 1580.3 | +2.06% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.09637 | 0.002606 | table | 1153.9 | 1152.2 | +0.15% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.09673 | 0.006816 | table | 1687.7 | 1665.5 | +1.33% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.66 | 0.002606 | table | 1003.4 | 1002.8 | +0.05% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.3864 | 0.005212 | table | 1106.0 | 1096.9 | +0.83% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1001 | 0.006816 | table | 1653.8 | 1632.1 | +1.33% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1177 | 0.002606 | table | 1406.1 | 1402.7 | +0.24% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.08755 | 0.007718 | table | 1644.6 | 1612.8 | +1.97% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.632 | 0.002606 | table | 800.8 | 799.8 | +0.12% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.24 | 0.006315 | table | 956.4 | 951.9 | +0.48% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.08893 | 0.007718 | table | 1602.0 | 1570.6 | +2.00% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.09585 | 0.002606 | table | 1153.7 | 1151.4 | +0.20% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08249 | 0.006816 | table | 1683.1 | 1654.1 | +1.75% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.586 | 0.002606 | table | 1003.3 | 1001.9 | +0.13% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.3374 | 0.005212 | table | 1118.2 | 1107.4 | +0.98% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.09043 | 0.006816 | table | 1616.5 | 1585.6 | +1.95% | pass |
| hd | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.14 | 0.002606 | table | 1315.9 | 1297.3 | +1.44% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.08837 | 0.007594 | table | 1623.5 | 1576.8 | +2.96% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.628 | 0.002669 | table | 805.2 | 805.1 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2378 | 0.004721 | table | 939.0 | 934.3 | +0.50% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.09154 | 0.007594 | table | 1560.8 | 1516.1 | +2.95% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.1079 | 0.002669 | table | 1118.3 | 1114.5 | +0.35% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.08271 | 0.006979 | table | 1673.0 | 1645.3 | +1.68% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.604 | 0.002669 | table | 997.6 | 996.7 | +0.09% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2261 | 0.005337 | table | 1152.6 | 1147.0 | +0.49% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.08571 | 0.006979 | table | 1637.3 | 1611.0 | +1.63% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.1013 | 0.002669 | table | 1360.5 | 1357.9 | +0.19% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.08892 | 0.007594 | table | 1621.2 | 1575.0 | +2.93% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.63 | 0.002669 | table | 805.2 | 805.1 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.239 | 0.004721 | table | 938.5 | 933.4 | +0.54% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.09209 | 0.007594 | table | 1558.6 | 1514.4 | +2.92% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.1085 | 0.002669 | table | 1117.6 | 1113.6 | +0.36% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.09107 | 0.006979 | table | 1672.6 | 1642.7 | +1.82% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.639 | 0.002669 | table | 997.7 | 997.6 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2434 | 0.005337 | table | 1147.7 | 1142.6 | +0.45% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.0943 | 0.006979 | table | 1634.8 | 1606.6 | +1.75% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1111 | 0.002669 | table | 1359.8 | 1356.1 | +0.27% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.08837 | 0.007594 | table | 1613.9 | 1568.9 | +2.87% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.628 | 0.002669 | table | 805.2 | 805.1 | +0.01% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2378 | 0.004721 | table | 938.8 | 934.3 | +0.48% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.09154 | 0.007594 | table | 1552.6 | 1509.1 | +2.88% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.1079 | 0.002669 | table | 1117.6 | 1113.6 | +0.36% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.07585 | 0.006979 | table | 1667.6 | 1632.1 | +2.17% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.556 | 0.002669 | table | 997.6 | 996.7 | +0.09% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.319 | 0.005337 | table | 1092.2 | 1081.9 | +0.95% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.0833 | 0.006979 | table | 1595.7 | 1558.3 | +2.40% | pass |
| hd | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.1302 | 0.002669 | table | 1274.1 | 1255.1 | +1.52% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06617 | 0.007311 | table | 1650.3 | 1616.3 | +2.11% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.524 | 0.002569 | table | 793.6 | 791.0 | +0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.1904 | 0.004545 | table | 1015.3 | 1010.8 | +0.45% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.06867 | 0.007311 | table | 1600.7 | 1567.1 | +2.14% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.08168 | 0.002569 | table | 1160.2 | 1158.4 | +0.15% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1779 | 0.007311 | table | 1687.1 | 1663.8 | +1.40% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | table | 1015.0 | 1014.3 | +0.07% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.5124 | 0.004545 | table | 1153.7 | 1134.7 | +1.68% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1833 | 0.007311 | table | 1652.5 | 1630.4 | +1.36% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.2112 | 0.002569 | table | 1268.5 | 1267.4 | +0.09% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06739 | 0.007311 | table | 1648.9 | 1612.8 | +2.24% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.53 | 0.002569 | table | 793.6 | 791.0 | +0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.1932 | 0.004545 | table | 1012.6 | 1008.1 | +0.44% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.06993 | 0.007311 | table | 1597.9 | 1561.8 | +2.31% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.08313 | 0.002569 | table | 1155.5 | 1153.1 | +0.21% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1779 | 0.007311 | table | 1686.6 | 1663.8 | +1.37% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.878 | 0.002569 | table | 1015.0 | 1014.3 | +0.07% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.5124 | 0.004545 | table | 1153.7 | 1134.7 | +1.68% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1833 | 0.007311 | table | 1652.0 | 1630.4 | +1.33% | pass |
| hd | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.2112 | 0.002569 | table | 1268.5 | 1267.4 | +0.09% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06739 | 0.007311 | table | 1648.9 | 1612.8 | +2.24% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.53 | 0.002569 | table | 793.6 | 791.0 | +0.32% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.1932 | 0.004545 | table | 1012.6 | 1008.1 | +0.44% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.06993 | 0.007311 | table | 1597.9 | 1561.8 | +2.31% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.08313 | 0.002569 | table | 1155.5 | 1153.1 | +0.21% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1779 | 0.007311 | table | 1686.6 | 1663.8 | +1.37% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.878 | 0.002569 | table | 1015.0 | 1014.3 | +0.07% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.5124 | 0.004545 | table | 1153.7 | 1134.7 | +1.68% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1833 | 0.007311 | table | 1652.0 | 1630.4 | +1.33% | pass |
| hd | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.2112 | 0.002569 | table | 1268.5 | 1267.4 | +0.09% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.05973 | 0.007424 | table | 1642.9 | 1607.5 | +2.20% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.487 | 0.002609 | table | 784.5 | 783.1 | +0.18% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.176 | 0.004615 | table | 998.5 | 994.0 | +0.45% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06203 | 0.007424 | table | 1593.6 | 1559.2 | +2.21% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.07401 | 0.002609 | table | 1121.8 | 1121.5 | +0.03% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1816 | 0.006822 | table | 1658.3 | 1645.3 | +0.79% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | table | 1019.2 | 1018.7 | +0.05% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.5703 | 0.005217 | table | 1145.3 | 1136.4 | +0.78% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1957 | 0.006822 | table | 1610.6 | 1596.1 | +0.91% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.2773 | 0.002609 | table | 1217.1 | 1206.7 | +0.86% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06082 | 0.007424 | table | 1643.6 | 1605.8 | +2.36% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.493 | 0.002609 | table | 784.3 | 783.1 | +0.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.1785 | 0.004615 | table | 996.2 | 992.3 | +0.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.06316 | 0.007424 | table | 1592.4 | 1555.7 | +2.36% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07531 | 0.002609 | table | 1117.6 | 1117.1 | +0.04% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1816 | 0.006822 | table | 1657.5 | 1644.4 | +0.80% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.872 | 0.002609 | table | 1019.2 | 1018.7 | +0.05% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.5703 | 0.005217 | table | 1145.3 | 1136.4 | +0.78% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1957 | 0.006822 | table | 1610.0 | 1595.2 | +0.92% | pass |
| hd | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.2773 | 0.002609 | table | 1216.8 | 1206.7 | +0.83% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06082 | 0.007424 | table | 1643.6 | 1605.8 | +2.36% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.493 | 0.002609 | table | 784.3 | 783.1 | +0.16% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.1785 | 0.004615 | table | 996.2 | 992.3 | +0.40% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.06316 | 0.007424 | table | 1592.4 | 1555.7 | +2.36% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07531 | 0.002609 | table | 1117.6 | 1117.1 | +0.04% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1816 | 0.006822 | table | 1657.5 | 1644.4 | +0.80% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.872 | 0.002609 | table | 1019.2 | 1018.7 | +0.05% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.5703 | 0.005217 | table | 1145.3 | 1136.4 | +0.78% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1957 | 0.006822 | table | 1610.0 | 1595.2 | +0.92% | pass |
| hd | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.2773 | 0.002609 | table | 1216.8 | 1206.7 | +0.83% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.07145 | 0.00698 | table | 1630.6 | 1611.0 | +1.21% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 3.535 | 0.002669 | table | 787.3 | 784.9 | +0.31% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.3065 | 0.005338 | table | 965.9 | 955.4 | +1.10% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.07856 | 0.00698 | table | 1560.4 | 1536.3 | +1.57% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | low | 0.1037 | 0.002669 | table | 1133.2 | 1130.3 | +0.26% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.168 | 0.00698 | table | 1649.1 | 1635.7 | +0.82% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 3.844 | 0.002669 | table | 1015.2 | 1014.3 | +0.09% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.5416 | 0.005338 | table | 1133.4 | 1125.0 | +0.75% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.1814 | 0.00698 | table | 1601.3 | 1586.4 | +0.94% | pass |
| hd | mux2i_1 | A0 to Y | !A1&!S | high | 0.2592 | 0.002669 | table | 1181.2 | 1171.6 | +0.82% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.06301 | 0.00698 | table | 1615.2 | 1594.3 | +1.31% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 3.489 | 0.002669 | table | 786.3 | 784.9 | +0.18% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.2818 | 0.005338 | table | 947.7 | 937.8 | +1.05% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.06946 | 0.00698 | table | 1543.9 | 1518.8 | +1.66% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | low | 0.0923 | 0.002669 | table | 1081.7 | 1079.3 | +0.22% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.187 | 0.00698 | table | 1660.2 | 1647.1 | +0.80% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 3.883 | 0.002669 | table | 1015.1 | 1014.3 | +0.08% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.5814 | 0.005338 | table | 1148.6 | 1140.8 | +0.68% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.2014 | 0.00698 | table | 1613.3 | 1598.7 | +0.91% | pass |
| hd | mux2i_1 | A0 to Y | A1&!S | high | 0.2845 | 0.002669 | table | 1221.7 | 1212.0 | +0.80% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.07188 | 0.00698 | table | 1627.5 | 1607.5 | +1.24% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 3.537 | 0.002669 | table | 787.0 | 784.9 | +0.27% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.3077 | 0.005338 | table | 965.0 | 955.4 | +1.01% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.07902 | 0.00698 | table | 1557.6 | 1533.7 | +1.56% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | low | 0.1043 | 0.002669 | table | 1131.4 | 1128.5 | +0.26% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.168 | 0.00698 | table | 1648.5 | 1635.7 | +0.79% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 3.844 | 0.002669 | table | 1015.2 | 1014.3 | +0.09% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.5416 | 0.005338 | table | 1133.4 | 1125.0 | +0.75% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.1814 | 0.00698 | table | 1600.8 | 1585.6 | +0.96% | pass |
| hd | mux2i_1 | A1 to Y | !A0&S | high | 0.2592 | 0.002669 | table | 1181.2 | 1171.6 | +0.82% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.06301 | 0.00698 | table | 1617.5 | 1597.0 | +1.28% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 3.489 | 0.002669 | table | 786.3 | 784.9 | +0.18% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.2818 | 0.005338 | table | 947.5 | 937.8 | +1.04% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.06946 | 0.00698 | table | 1545.7 | 1520.5 | +1.66% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | low | 0.0923 | 0.002669 | table | 1081.5 | 1079.3 | +0.21% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.187 | 0.00698 | table | 1659.6 | 1647.1 | +0.76% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 3.883 | 0.002669 | table | 1015.1 | 1014.3 | +0.08% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.5814 | 0.005338 | table | 1148.6 | 1140.8 | +0.68% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.2014 | 0.00698 | table | 1612.9 | 1597.9 | +0.94% | pass |
| hd | mux2i_1 | A1 to Y | A0&S | high | 0.2845 | 0.002669 | table | 1221.4 | 1212.0 | +0.78% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.1118 | 0.01492 | table | 1644.0 | 1600.5 | +2.72% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 3.712 | 0.005242 | table | 797.6 | 795.4 | +0.27% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.4251 | 0.009275 | table | 958.1 | 951.9 | +0.66% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.1156 | 0.01492 | table | 1597.0 | 1556.6 | +2.60% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | low | 0.1353 | 0.005242 | table | 1114.6 | 1113.6 | +0.10% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.3075 | 0.01492 | table | 1676.1 | 1649.7 | +1.60% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 4.074 | 0.005242 | table | 1018.1 | 1016.9 | +0.12% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.7493 | 0.009275 | table | 1163.4 | 1149.6 | +1.20% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.3155 | 0.01492 | table | 1645.3 | 1620.7 | +1.52% | pass |
| hd | mux2i_1 | S to Y | !A0&A1 | high | 0.3564 | 0.005242 | table | 1226.9 | 1226.1 | +0.07% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.291 | 0.01598 | table | 1605.2 | 1575.9 | +1.86% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 4.062 | 0.005242 | table | 799.4 | 798.9 | +0.06% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.4827 | 0.01441 | table | 880.5 | 878.0 | +0.28% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.2927 | 0.01598 | table | 1559.6 | 1531.9 | +1.81% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | low | 0.301 | 0.005242 | table | 896.8 | 894.7 | +0.23% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.1364 | 0.01492 | table | 1645.4 | 1603.1 | +2.64% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 3.784 | 0.005242 | table | 1003.9 | 1003.7 | +0.02% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.3316 | 0.009275 | table | 1096.0 | 1091.6 | +0.41% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.1409 | 0.01492 | table | 1594.0 | 1554.8 | +2.52% | pass |
| hd | mux2i_1 | S to Y | A0&!A1 | high | 0.1637 | 0.005242 | table | 1232.9 | 1229.6 | +0.27% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.1073 | 0.014 | table | 1634.4 | 1593.5 | +2.57% | pass |
| hd | xnor2_1 | A to Y | !B | low | 3.698 | 0.004916 | table | 796.9 | 794.5 | +0.30% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.4136 | 0.008699 | table | 954.9 | 948.3 | +0.70% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.1109 | 0.014 | table | 1588.1 | 1550.4 | +2.43% | pass |
| hd | xnor2_1 | A to Y | !B | low | 0.13 | 0.004916 | table | 1113.8 | 1112.7 | +0.10% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2895 | 0.014 | table | 1678.8 | 1652.3 | +1.60% | pass |
| hd | xnor2_1 | A to Y | !B | high | 4.052 | 0.004916 | table | 1017.7 | 1016.0 | +0.17% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.7187 | 0.008699 | table | 1162.2 | 1147.9 | +1.25% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.2972 | 0.014 | table | 1647.7 | 1622.5 | +1.55% | pass |
| hd | xnor2_1 | A to Y | !B | high | 0.3365 | 0.004916 | table | 1229.2 | 1228.7 | +0.04% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1395 | 0.01484 | table | 1625.8 | 1591.7 | +2.14% | pass |
| hd | xnor2_1 | A to Y | B | low | 3.799 | 0.004916 | table | 800.8 | 799.8 | +0.12% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.3425 | 0.01192 | table | 922.2 | 918.5 | +0.41% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1415 | 0.01484 | table | 1574.6 | 1540.7 | +2.20% | pass |
| hd | xnor2_1 | A to Y | B | low | 0.1516 | 0.004916 | table | 1046.4 | 1044.1 | +0.22% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1246 | 0.014 | table | 1681.6 | 1658.5 | +1.39% | pass |
| hd | xnor2_1 | A to Y | B | high | 3.751 | 0.004916 | table | 1003.3 | 1002.8 | +0.05% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.4567 | 0.008699 | table | 1086.9 | 1079.3 | +0.71% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1288 | 0.014 | table | 1642.5 | 1619.8 | +1.40% | pass |
| hd | xnor2_1 | A to Y | B | high | 0.1501 | 0.004916 | table | 1318.2 | 1315.7 | +0.19% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.0922 | 0.01274 | table | 1634.7 | 1591.7 | +2.70% | pass |
| hd | xnor2_1 | B to Y | !A | low | 3.643 | 0.004476 | table | 787.3 | 784.9 | +0.31% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.3743 | 0.007919 | table | 942.1 | 936.0 | +0.65% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.09548 | 0.01274 | table | 1586.8 | 1546.9 | +2.58% | pass |
| hd | xnor2_1 | B to Y | !A | low | 0.1124 | 0.004476 | table | 1091.1 | 1091.6 | -0.04% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2708 | 0.0117 | table | 1650.5 | 1639.2 | +0.69% | pass |
| hd | xnor2_1 | B to Y | !A | high | 4.016 | 0.004476 | table | 1021.0 | 1019.5 | +0.15% | pass |
| hd | xnor2_1 | B to Y | !A | high | 1.217 | 0.008951 | table | 1097.4 | 1084.6 | +1.18% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.2891 | 0.0117 | table | 1609.1 | 1596.1 | +0.81% | pass |
| hd | xnor2_1 | B to Y | !A | high | 0.3922 | 0.004476 | table | 1199.7 | 1191.8 | +0.66% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1282 | 0.01325 | table | 1641.5 | 1614.5 | +1.67% | pass |
| hd | xnor2_1 | B to Y | A | low | 3.769 | 0.004476 | table | 805.3 | 805.1 | +0.03% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.3212 | 0.01085 | table | 920.4 | 915.8 | +0.50% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.13 | 0.01325 | table | 1601.5 | 1575.0 | +1.69% | pass |
| hd | xnor2_1 | B to Y | A | low | 0.1394 | 0.004476 | table | 1066.3 | 1062.6 | +0.35% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1139 | 0.01274 | table | 1670.3 | 1644.4 | +1.57% | pass |
| hd | xnor2_1 | B to Y | A | high | 3.719 | 0.004476 | table | 997.6 | 997.6 | +0.01% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.2888 | 0.007919 | table | 1121.0 | 1116.2 | +0.43% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1177 | 0.01274 | table | 1627.8 | 1602.2 | +1.59% | pass |
| hd | xnor2_1 | B to Y | A | high | 0.1377 | 0.004476 | table | 1288.2 | 1285.8 | +0.18% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.06043 | 0.006978 | table | 1699.9 | 1676.1 | +1.42% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 3.474 | 0.002668 | table | 804.9 | 801.6 | +0.42% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.274 | 0.005336 | table | 998.1 | 984.4 | +1.40% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.06667 | 0.006978 | table | 1619.4 | 1590.8 | +1.80% | pass |
| hd | nand3b_4 | A_N to Y | B&C | low | 0.08879 | 0.002668 | table | 1346.7 | 1339.5 | +0.54% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1217 | 0.006978 | table | 1723.4 | 1706.8 | +0.97% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 3.728 | 0.002668 | table | 1009.9 | 1008.1 | +0.18% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.4372 | 0.005336 | table | 1175.2 | 1165.4 | +0.84% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.1323 | 0.006978 | table | 1664.8 | 1644.4 | +1.24% | pass |
| hd | nand3b_4 | A_N to Y | B&C | high | 0.196 | 0.002668 | table | 1411.1 | 1391.3 | +1.42% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.09107 | 0.02972 | table | 1632.6 | 1586.4 | +2.91% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 3.639 | 0.01044 | table | 802.5 | 800.7 | +0.22% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.3712 | 0.01848 | table | 926.0 | 919.3 | +0.73% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.0943 | 0.02972 | table | 1580.6 | 1537.2 | +2.82% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | low | 0.1111 | 0.01044 | table | 1099.8 | 1099.5 | +0.03% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09077 | 0.02731 | table | 1671.9 | 1660.3 | +0.70% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 3.622 | 0.01044 | table | 1000.1 | 999.3 | +0.08% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.3596 | 0.02089 | table | 1151.4 | 1143.5 | +0.69% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.09928 | 0.02731 | table | 1623.2 | 1609.3 | +0.86% | pass |
| hd | nand3b_4 | B to Y | !A_N&C | high | 0.1521 | 0.01044 | table | 1248.7 | 1237.5 | +0.90% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09134 | 0.03085 | table | 1656.5 | 1632.1 | +1.50% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 3.647 | 0.01041 | table | 797.5 | 796.3 | +0.15% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.248 | 0.02524 | table | 1000.7 | 996.7 | +0.41% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09277 | 0.03085 | table | 1617.0 | 1592.6 | +1.53% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | low | 0.09995 | 0.01041 | table | 1094.8 | 1095.1 | -0.03% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.09928 | 0.02724 | table | 1680.7 | 1669.0 | +0.70% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01041 | table | 1005.7 | 1004.6 | +0.11% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.3818 | 0.02083 | table | 1162.7 | 1154.0 | +0.75% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.1084 | 0.02724 | table | 1632.1 | 1618.1 | +0.87% | pass |
| hd | nand3b_4 | C to Y | !A_N&B | high | 0.1643 | 0.01041 | table | 1276.7 | 1264.8 | +0.94% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.05971 | 0.006981 | table | 1607.9 | 1586.4 | +1.35% | pass |
| hd | einvp_1 | A to Z | TE | low | 3.47 | 0.002669 | table | 784.4 | 784.0 | +0.05% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.2718 | 0.005338 | table | 937.7 | 928.1 | +1.04% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.0659 | 0.006981 | table | 1536.0 | 1510.8 | +1.67% | pass |
| hd | einvp_1 | A to Z | TE | low | 0.08781 | 0.002669 | table | 1054.0 | 1052.9 | +0.11% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1583 | 0.006981 | table | 1644.1 | 1631.2 | +0.79% | pass |
| hd | einvp_1 | A to Z | TE | high | 3.823 | 0.002669 | table | 1014.0 | 1013.4 | +0.06% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.5207 | 0.005338 | table | 1125.5 | 1117.1 | +0.75% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.1711 | 0.006981 | table | 1595.9 | 1581.2 | +0.93% | pass |
| hd | einvp_1 | A to Z | TE | high | 0.2462 | 0.002669 | table | 1158.6 | 1148.7 | +0.86% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.03764 | 0.05567 | table | 1618.3 | 1601.4 | +1.06% | pass |
| hd | inv_8 | A to Y | (none) | low | 3.304 | 0.02128 | table | 790.7 | 790.1 | +0.07% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.1995 | 0.04257 | table | 937.7 | 927.2 | +1.13% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.04194 | 0.05567 | table | 1544.2 | 1521.4 | +1.50% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.05726 | 0.02128 | table | 1071.2 | 1069.6 | +0.15% | pass |
| hd | inv_8 | A to Y | (none) | low | 0.06326 | 0.05567 | fixed | 1287.6 | 1287.6 | +0.00% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.07909 | 0.05567 | table | 1657.4 | 1646.2 | +0.68% | pass |
| hd | inv_8 | A to Y | (none) | high | 3.572 | 0.02128 | table | 1007.6 | 1007.2 | +0.04% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.3281 | 0.04257 | table | 1129.4 | 1120.6 | +0.79% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.08676 | 0.05567 | table | 1607.4 | 1593.5 | +0.87% | pass |
| hd | inv_8 | A to Y | (none) | high | 0.1349 | 0.02128 | table | 1188.3 | 1178.6 | +0.82% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.09413 | 0.008478 | table | 1659.2 | 1630.4 | +1.77% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 3.659 | 0.002863 | table | 831.2 | 830.6 | +0.08% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.2537 | 0.006936 | table | 994.6 | 989.6 | +0.50% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.09559 | 0.008478 | table | 1619.0 | 1590.8 | +1.77% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | low | 0.1029 | 0.002863 | table | 1190.0 | 1188.3 | +0.15% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.09987 | 0.007487 | table | 1664.1 | 1627.7 | +2.24% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 3.656 | 0.002863 | table | 974.8 | 973.8 | +0.10% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.3833 | 0.005725 | table | 1100.6 | 1090.7 | +0.91% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.109 | 0.007487 | table | 1597.2 | 1560.1 | +2.38% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&!B1&B2 | high | 0.1652 | 0.002863 | table | 1288.5 | 1273.5 | +1.18% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.0947 | 0.008478 | table | 1659.0 | 1629.5 | +1.81% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 3.66 | 0.002863 | table | 831.5 | 830.6 | +0.12% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.2549 | 0.006936 | table | 994.3 | 989.6 | +0.47% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.09617 | 0.008478 | table | 1618.7 | 1590.0 | +1.81% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | low | 0.1035 | 0.002863 | table | 1190.0 | 1188.3 | +0.14% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1113 | 0.007487 | table | 1658.2 | 1618.9 | +2.43% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 3.695 | 0.002863 | table | 975.2 | 973.8 | +0.14% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.412 | 0.005725 | table | 1094.9 | 1085.5 | +0.87% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1212 | 0.007487 | table | 1588.6 | 1548.6 | +2.58% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&!B2 | high | 0.1815 | 0.002863 | table | 1282.4 | 1266.5 | +1.26% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.09356 | 0.008478 | table | 1666.4 | 1636.5 | +1.83% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 3.656 | 0.002863 | table | 831.5 | 830.6 | +0.12% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.2526 | 0.006936 | table | 995.2 | 990.5 | +0.47% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.09501 | 0.008478 | table | 1625.7 | 1596.1 | +1.85% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | low | 0.1023 | 0.002863 | table | 1192.2 | 1190.0 | +0.19% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.08758 | 0.007487 | table | 1684.1 | 1655.9 | +1.71% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 3.609 | 0.002863 | table | 974.8 | 973.8 | +0.10% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.3511 | 0.005725 | table | 1112.9 | 1102.1 | +0.97% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.09589 | 0.007487 | table | 1619.4 | 1589.1 | +1.91% | pass |
| hdll | o2bb2ai_1 | A1_N to Y | A2_N&B1&B2 | high | 0.1474 | 0.002863 | table | 1318.5 | 1301.7 | +1.29% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.09443 | 0.008328 | table | 1630.2 | 1592.6 | +2.36% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 3.651 | 0.002926 | table | 834.6 | 834.1 | +0.06% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.2502 | 0.005177 | table | 979.0 | 973.8 | +0.53% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.09776 | 0.008328 | table | 1573.8 | 1537.2 | +2.38% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | low | 0.115 | 0.002926 | table | 1160.2 | 1156.6 | +0.31% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.09107 | 0.007653 | table | 1674.7 | 1644.4 | +1.84% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 3.639 | 0.002926 | table | 969.8 | 968.6 | +0.13% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.2434 | 0.005852 | table | 1150.3 | 1145.2 | +0.45% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.0943 | 0.007653 | table | 1639.9 | 1611.9 | +1.74% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&!B1&B2 | high | 0.1111 | 0.002926 | table | 1358.3 | 1355.3 | +0.22% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.095 | 0.008328 | table | 1630.1 | 1591.7 | +2.41% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 3.654 | 0.002926 | table | 834.6 | 834.1 | +0.06% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.2514 | 0.005177 | table | 978.5 | 973.8 | +0.48% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.09834 | 0.008328 | table | 1573.6 | 1536.3 | +2.43% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | low | 0.1157 | 0.002926 | table | 1160.1 | 1156.6 | +0.30% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1021 | 0.007653 | table | 1670.3 | 1639.2 | +1.90% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 3.68 | 0.002926 | table | 970.0 | 969.4 | +0.05% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.2658 | 0.005852 | table | 1142.1 | 1136.4 | +0.50% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.1057 | 0.007653 | table | 1633.2 | 1604.0 | +1.82% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&!B2 | high | 0.124 | 0.002926 | table | 1353.6 | 1350.0 | +0.27% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.09387 | 0.008328 | table | 1634.7 | 1596.1 | +2.42% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 3.65 | 0.002926 | table | 834.6 | 834.1 | +0.06% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.2492 | 0.005177 | table | 979.6 | 974.7 | +0.51% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.09719 | 0.008328 | table | 1577.7 | 1539.8 | +2.46% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | low | 0.1144 | 0.002926 | table | 1162.0 | 1158.4 | +0.31% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.08249 | 0.007653 | table | 1667.9 | 1633.0 | +2.14% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 3.586 | 0.002926 | table | 969.6 | 968.6 | +0.10% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.3374 | 0.005852 | table | 1084.6 | 1074.0 | +0.98% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.09043 | 0.007653 | table | 1598.3 | 1561.8 | +2.33% | pass |
| hdll | o2bb2ai_1 | A2_N to Y | A1_N&B1&B2 | high | 0.14 | 0.002926 | table | 1277.2 | 1260.4 | +1.34% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.07741 | 0.008031 | table | 1661.1 | 1627.7 | +2.05% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 3.58 | 0.002822 | table | 829.8 | 827.9 | +0.23% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.3334 | 0.004992 | table | 981.0 | 973.8 | +0.73% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.08025 | 0.008031 | table | 1613.6 | 1580.3 | +2.11% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | low | 0.095 | 0.002822 | table | 1186.1 | 1183.9 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1866 | 0.008031 | table | 1676.0 | 1655.0 | +1.27% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | table | 981.7 | 980.0 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.5297 | 0.004992 | table | 1132.0 | 1113.6 | +1.65% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.1922 | 0.008031 | table | 1641.0 | 1619.8 | +1.31% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&!A2_N&!B2 | high | 0.2211 | 0.002822 | table | 1244.3 | 1242.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.07882 | 0.008031 | table | 1656.3 | 1621.6 | +2.14% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 3.586 | 0.002822 | table | 829.8 | 827.9 | +0.23% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.3374 | 0.004992 | table | 979.4 | 972.1 | +0.75% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.0817 | 0.008031 | table | 1608.0 | 1574.1 | +2.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | low | 0.09667 | 0.002822 | table | 1181.6 | 1179.5 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1866 | 0.008031 | table | 1676.0 | 1655.0 | +1.27% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 3.896 | 0.002822 | table | 981.7 | 980.0 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.5297 | 0.004992 | table | 1132.0 | 1113.6 | +1.65% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.1922 | 0.008031 | table | 1641.0 | 1619.8 | +1.31% | pass |
| hdll | o2bb2ai_1 | B1 to Y | !A1_N&A2_N&!B2 | high | 0.2211 | 0.002822 | table | 1244.3 | 1242.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.07882 | 0.008031 | table | 1656.3 | 1621.6 | +2.14% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 3.586 | 0.002822 | table | 829.8 | 827.9 | +0.23% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.3374 | 0.004992 | table | 979.4 | 972.1 | +0.75% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.0817 | 0.008031 | table | 1608.0 | 1574.1 | +2.15% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | low | 0.09667 | 0.002822 | table | 1181.6 | 1179.5 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1866 | 0.008031 | table | 1676.0 | 1655.0 | +1.27% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 3.896 | 0.002822 | table | 981.7 | 980.0 | +0.18% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.5297 | 0.004992 | table | 1132.0 | 1113.6 | +1.65% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.1922 | 0.008031 | table | 1641.0 | 1619.8 | +1.31% | pass |
| hdll | o2bb2ai_1 | B1 to Y | A1_N&!A2_N&!B2 | high | 0.2211 | 0.002822 | table | 1244.3 | 1242.8 | +0.12% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.06903 | 0.008148 | table | 1649.2 | 1614.5 | +2.15% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 3.539 | 0.002863 | table | 819.0 | 817.4 | +0.20% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.309 | 0.005066 | table | 964.7 | 958.0 | +0.70% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.07162 | 0.008148 | table | 1602.5 | 1568.9 | +2.14% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | low | 0.08507 | 0.002863 | table | 1142.5 | 1142.6 | -0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.1894 | 0.007488 | table | 1662.1 | 1651.5 | +0.64% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | table | 988.2 | 987.0 | +0.12% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.5862 | 0.005726 | table | 1139.4 | 1131.2 | +0.73% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.2038 | 0.007488 | table | 1615.9 | 1603.1 | +0.80% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&!A2_N&!B1 | high | 0.2875 | 0.002863 | table | 1212.0 | 1202.3 | +0.80% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07029 | 0.008148 | table | 1646.8 | 1610.2 | +2.27% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 3.546 | 0.002863 | table | 819.0 | 817.4 | +0.20% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.3127 | 0.005066 | table | 963.4 | 956.2 | +0.74% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.07291 | 0.008148 | table | 1598.8 | 1563.6 | +2.26% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | low | 0.08657 | 0.002863 | table | 1138.1 | 1138.2 | -0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.1894 | 0.007488 | table | 1661.4 | 1651.5 | +0.60% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 3.888 | 0.002863 | table | 988.2 | 987.0 | +0.12% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.5862 | 0.005726 | table | 1139.4 | 1131.2 | +0.73% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.2038 | 0.007488 | table | 1615.4 | 1603.1 | +0.77% | pass |
| hdll | o2bb2ai_1 | B2 to Y | !A1_N&A2_N&!B1 | high | 0.2875 | 0.002863 | table | 1212.0 | 1202.3 | +0.80% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07029 | 0.008148 | table | 1646.8 | 1610.2 | +2.27% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 3.546 | 0.002863 | table | 819.0 | 817.4 | +0.20% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.3127 | 0.005066 | table | 963.4 | 956.2 | +0.74% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.07291 | 0.008148 | table | 1598.8 | 1563.6 | +2.26% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | low | 0.08657 | 0.002863 | table | 1138.1 | 1138.2 | -0.01% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.1894 | 0.007488 | table | 1661.4 | 1651.5 | +0.60% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 3.888 | 0.002863 | table | 988.2 | 987.0 | +0.12% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.5862 | 0.005726 | table | 1139.4 | 1131.2 | +0.73% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.2038 | 0.007488 | table | 1615.4 | 1603.1 | +0.77% | pass |
| hdll | o2bb2ai_1 | B2 to Y | A1_N&!A2_N&!B1 | high | 0.2875 | 0.002863 | table | 1212.0 | 1202.3 | +0.80% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.08348 | 0.007652 | table | 1639.4 | 1620.7 | +1.15% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 3.591 | 0.002926 | table | 821.0 | 818.3 | +0.34% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.3401 | 0.005852 | table | 1003.5 | 994.0 | +0.95% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.09149 | 0.007652 | table | 1573.3 | 1550.4 | +1.47% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | low | 0.1415 | 0.002926 | table | 1124.7 | 1108.3 | +1.48% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1773 | 0.007652 | table | 1651.8 | 1641.8 | +0.61% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 3.864 | 0.002926 | table | 984.4 | 983.5 | +0.10% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.5611 | 0.005852 | table | 1127.0 | 1119.7 | +0.65% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.1911 | 0.007652 | table | 1605.7 | 1594.3 | +0.71% | pass |
| hdll | mux2i_1 | A0 to Y | !A1&!S | high | 0.2716 | 0.002926 | table | 1177.1 | 1169.8 | +0.62% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.07274 | 0.007652 | table | 1619.9 | 1600.5 | +1.21% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 3.541 | 0.002926 | table | 819.0 | 817.4 | +0.20% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.3102 | 0.005852 | table | 981.9 | 972.9 | +0.92% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.07995 | 0.007652 | table | 1553.0 | 1530.2 | +1.49% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | low | 0.1054 | 0.002926 | table | 1104.1 | 1102.1 | +0.18% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.1951 | 0.007652 | table | 1662.4 | 1652.3 | +0.61% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 3.898 | 0.002926 | table | 984.8 | 983.5 | +0.13% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 1.033 | 0.005852 | table | 1065.2 | 1050.3 | +1.42% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.2099 | 0.007652 | table | 1617.5 | 1605.8 | +0.73% | pass |
| hdll | mux2i_1 | A0 to Y | A1&!S | high | 0.2951 | 0.002926 | table | 1216.8 | 1208.5 | +0.69% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.08398 | 0.007652 | table | 1636.1 | 1617.2 | +1.17% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 3.593 | 0.002926 | table | 821.0 | 818.3 | +0.34% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.3414 | 0.005852 | table | 1002.9 | 993.2 | +0.98% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.09202 | 0.007652 | table | 1570.3 | 1547.8 | +1.45% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | low | 0.1421 | 0.002926 | table | 1123.2 | 1107.4 | +1.42% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1773 | 0.007652 | table | 1651.2 | 1640.9 | +0.63% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 3.864 | 0.002926 | table | 984.4 | 983.5 | +0.10% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.5611 | 0.005852 | table | 1127.0 | 1119.7 | +0.65% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.1911 | 0.007652 | table | 1605.3 | 1593.5 | +0.74% | pass |
| hdll | mux2i_1 | A1 to Y | !A0&S | high | 0.2716 | 0.002926 | table | 1177.1 | 1169.8 | +0.62% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.07274 | 0.007652 | table | 1622.7 | 1603.1 | +1.22% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 3.541 | 0.002926 | table | 819.0 | 817.4 | +0.20% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.3102 | 0.005852 | table | 982.0 | 972.9 | +0.93% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.07995 | 0.007652 | table | 1555.1 | 1531.9 | +1.51% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | low | 0.1054 | 0.002926 | table | 1104.3 | 1103.0 | +0.12% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.1951 | 0.007652 | table | 1661.6 | 1651.5 | +0.62% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 3.898 | 0.002926 | table | 984.8 | 983.5 | +0.13% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 1.033 | 0.005852 | table | 1065.2 | 1050.3 | +1.42% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.2099 | 0.007652 | table | 1616.8 | 1604.9 | +0.74% | pass |
| hdll | mux2i_1 | A1 to Y | A0&S | high | 0.2951 | 0.002926 | table | 1216.8 | 1208.5 | +0.69% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1315 | 0.01637 | table | 1645.4 | 1605.8 | +2.47% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 3.771 | 0.005751 | table | 835.5 | 833.2 | +0.27% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.4731 | 0.01017 | table | 995.8 | 990.5 | +0.53% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1359 | 0.01637 | table | 1602.0 | 1565.3 | +2.34% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | low | 0.1581 | 0.005751 | table | 1140.2 | 1139.9 | +0.02% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.3246 | 0.01637 | table | 1669.0 | 1643.6 | +1.55% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 4.093 | 0.005751 | table | 985.4 | 984.4 | +0.11% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.7779 | 0.01017 | table | 1142.8 | 1130.3 | +1.11% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.3329 | 0.01637 | table | 1637.4 | 1613.7 | +1.47% | pass |
| hdll | mux2i_1 | S to Y | !A0&A1 | high | 0.3753 | 0.005751 | table | 1203.7 | 1203.2 | +0.04% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.3073 | 0.01737 | table | 1604.0 | 1563.6 | +2.59% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 4.082 | 0.005751 | table | 828.1 | 827.9 | +0.02% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.5049 | 0.01394 | table | 907.8 | 905.3 | +0.28% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.309 | 0.01737 | table | 1565.0 | 1524.9 | +2.63% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | low | 0.3176 | 0.005751 | table | 932.4 | 929.9 | +0.27% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1567 | 0.01637 | table | 1635.7 | 1593.5 | +2.65% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 3.833 | 0.005751 | table | 976.2 | 975.6 | +0.06% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.3687 | 0.01017 | table | 1080.4 | 1075.8 | +0.43% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.1616 | 0.01637 | table | 1586.0 | 1546.9 | +2.53% | pass |
| hdll | mux2i_1 | S to Y | A0&!A1 | high | 0.187 | 0.005751 | table | 1220.6 | 1217.3 | +0.27% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1254 | 0.01544 | table | 1648.6 | 1609.3 | +2.44% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 3.753 | 0.005425 | table | 834.2 | 832.3 | +0.23% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.4587 | 0.009598 | table | 994.0 | 987.9 | +0.62% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.1296 | 0.01544 | table | 1604.5 | 1568.0 | +2.33% | pass |
| hdll | xnor2_1 | A to Y | !B | low | 0.151 | 0.005425 | table | 1142.3 | 1141.7 | +0.05% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.3181 | 0.01544 | table | 1646.2 | 1604.9 | +2.57% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 4.074 | 0.005425 | table | 984.9 | 983.5 | +0.14% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 1.317 | 0.009598 | table | 1058.6 | 1049.4 | +0.87% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.3384 | 0.01544 | table | 1585.0 | 1543.4 | +2.70% | pass |
| hdll | xnor2_1 | A to Y | !B | high | 0.4512 | 0.005425 | table | 1156.6 | 1152.2 | +0.37% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1473 | 0.01638 | table | 1644.9 | 1615.4 | +1.82% | pass |
| hdll | xnor2_1 | A to Y | B | low | 3.818 | 0.005425 | table | 831.6 | 830.6 | +0.12% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.3571 | 0.01314 | table | 961.5 | 957.1 | +0.46% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1494 | 0.01638 | table | 1597.0 | 1568.0 | +1.85% | pass |
| hdll | xnor2_1 | A to Y | B | low | 0.1599 | 0.005425 | table | 1086.8 | 1084.6 | +0.20% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.138 | 0.01544 | table | 1684.4 | 1659.4 | +1.51% | pass |
| hdll | xnor2_1 | A to Y | B | high | 3.788 | 0.005425 | table | 974.9 | 973.8 | +0.11% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.4885 | 0.009598 | table | 1071.7 | 1064.3 | +0.69% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1425 | 0.01544 | table | 1645.3 | 1621.6 | +1.46% | pass |
| hdll | xnor2_1 | A to Y | B | high | 0.1655 | 0.005425 | table | 1306.3 | 1303.4 | +0.22% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1085 | 0.01423 | table | 1639.7 | 1598.7 | +2.56% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 3.702 | 0.005001 | table | 823.0 | 820.9 | +0.26% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.4167 | 0.008848 | table | 979.9 | 973.8 | +0.63% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1122 | 0.01423 | table | 1595.5 | 1558.3 | +2.38% | pass |
| hdll | xnor2_1 | B to Y | !A | low | 0.1314 | 0.005001 | table | 1115.0 | 1115.3 | -0.03% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.2891 | 0.01308 | table | 1654.9 | 1647.1 | +0.47% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 4.039 | 0.005001 | table | 990.9 | 988.8 | +0.21% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 1.256 | 0.01 | table | 1085.7 | 1072.3 | +1.25% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.3082 | 0.01308 | table | 1615.2 | 1604.9 | +0.64% | pass |
| hdll | xnor2_1 | B to Y | !A | high | 0.4152 | 0.005001 | table | 1194.6 | 1188.3 | +0.53% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1398 | 0.01481 | table | 1620.8 | 1580.3 | +2.57% | pass |
| hdll | xnor2_1 | B to Y | A | low | 3.793 | 0.005001 | table | 834.7 | 834.1 | +0.07% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.3379 | 0.01212 | table | 959.8 | 955.4 | +0.46% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1443 | 0.01481 | table | 1552.1 | 1510.8 | +2.73% | pass |
| hdll | xnor2_1 | B to Y | A | low | 0.1676 | 0.005001 | table | 1070.0 | 1067.0 | +0.28% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1293 | 0.01423 | table | 1669.6 | 1643.6 | +1.58% | pass |
| hdll | xnor2_1 | B to Y | A | high | 3.765 | 0.005001 | table | 969.9 | 969.4 | +0.05% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.3183 | 0.008848 | table | 1109.7 | 1104.8 | +0.44% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1336 | 0.01423 | table | 1628.1 | 1603.1 | +1.56% | pass |
| hdll | xnor2_1 | B to Y | A | high | 0.1555 | 0.005001 | table | 1278.4 | 1275.3 | +0.24% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.06811 | 0.007652 | table | 1703.8 | 1682.2 | +1.28% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 3.517 | 0.002926 | table | 836.4 | 833.2 | +0.38% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.2968 | 0.005851 | table | 1032.2 | 1019.5 | +1.24% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.07495 | 0.007652 | table | 1628.2 | 1602.2 | +1.62% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | low | 0.09918 | 0.002926 | table | 1366.5 | 1360.5 | +0.43% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1316 | 0.007652 | table | 1723.1 | 1708.6 | +0.85% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 3.756 | 0.002926 | table | 985.1 | 982.6 | +0.25% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.4603 | 0.005851 | table | 1186.3 | 1176.0 | +0.88% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.1427 | 0.007652 | table | 1668.9 | 1650.6 | +1.11% | pass |
| hdll | nand3b_4 | A_N to Y | B&C | high | 0.2097 | 0.002926 | table | 1426.7 | 1408.9 | +1.26% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.1047 | 0.03262 | table | 1634.7 | 1591.7 | +2.70% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 3.688 | 0.01146 | table | 835.9 | 834.1 | +0.22% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.407 | 0.02028 | table | 963.3 | 956.2 | +0.74% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.1083 | 0.03262 | table | 1586.8 | 1546.9 | +2.58% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | low | 0.127 | 0.01146 | table | 1122.1 | 1122.4 | -0.02% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.09131 | 0.02998 | table | 1679.1 | 1670.8 | +0.50% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 3.623 | 0.01146 | table | 970.0 | 968.6 | +0.15% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.3611 | 0.02293 | table | 1153.3 | 1146.1 | +0.63% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.09988 | 0.02998 | table | 1633.0 | 1622.5 | +0.65% | pass |
| hdll | nand3b_4 | B to Y | !A_N&C | high | 0.1528 | 0.01146 | table | 1255.1 | 1244.5 | +0.85% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.1044 | 0.03382 | table | 1662.1 | 1637.4 | +1.51% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 3.695 | 0.01142 | table | 831.4 | 829.7 | +0.20% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.3583 | 0.02767 | table | 1007.8 | 986.1 | +2.20% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.106 | 0.03382 | table | 1624.9 | 1601.4 | +1.47% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | low | 0.114 | 0.01142 | table | 1114.5 | 1115.3 | -0.07% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.09928 | 0.02987 | table | 1685.0 | 1677.0 | +0.48% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 3.654 | 0.01142 | table | 975.4 | 973.8 | +0.16% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.3818 | 0.02284 | table | 1164.6 | 1156.6 | +0.69% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.1084 | 0.02987 | table | 1639.2 | 1628.6 | +0.65% | pass |
| hdll | nand3b_4 | C to Y | !A_N&B | high | 0.1643 | 0.01142 | table | 1281.7 | 1270.0 | +0.92% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.06934 | 0.007652 | table | 1614.2 | 1594.3 | +1.25% | pass |
| hdll | einvp_1 | A to Z | TE | low | 3.524 | 0.002926 | table | 816.8 | 815.6 | +0.15% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.3004 | 0.005851 | table | 973.5 | 965.0 | +0.88% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.07628 | 0.007652 | table | 1546.7 | 1523.1 | +1.54% | pass |
| hdll | einvp_1 | A to Z | TE | low | 0.1008 | 0.002926 | table | 1080.2 | 1079.3 | +0.08% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.168 | 0.007652 | table | 1644.8 | 1634.8 | +0.62% | pass |
| hdll | einvp_1 | A to Z | TE | high | 3.844 | 0.002926 | table | 982.9 | 981.7 | +0.12% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.5416 | 0.005851 | table | 1117.7 | 1110.9 | +0.61% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.1814 | 0.007652 | table | 1598.6 | 1587.3 | +0.71% | pass |
| hdll | einvp_1 | A to Z | TE | high | 0.2592 | 0.002926 | table | 1152.4 | 1145.2 | +0.62% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.0432 | 0.06118 | table | 1625.2 | 1609.3 | +0.99% | pass |
| hdll | inv_8 | A to Y | (none) | low | 3.353 | 0.02339 | table | 822.2 | 821.8 | +0.05% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.2187 | 0.04679 | table | 973.8 | 964.2 | +1.00% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.04799 | 0.06118 | table | 1555.6 | 1534.6 | +1.37% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.06506 | 0.02339 | table | 1097.4 | 1096.0 | +0.12% | pass |
| hdll | inv_8 | A to Y | (none) | low | 0.07124 | 0.06118 | fixed | 1316.4 | 1315.7 | +0.06% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.08102 | 0.06118 | table | 1663.0 | 1655.9 | +0.43% | pass |
| hdll | inv_8 | A to Y | (none) | high | 3.58 | 0.02339 | table | 977.0 | 976.5 | +0.05% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.3334 | 0.04679 | table | 1130.0 | 1122.4 | +0.68% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.08885 | 0.06118 | table | 1615.8 | 1605.8 | +0.62% | pass |
| hdll | inv_8 | A to Y | (none) | high | 0.1378 | 0.02339 | table | 1193.4 | 1185.7 | +0.66% | pass |

The worst hd point is hd o2bb2ai_1 A2_N to Y when A1_N&!B1&B2, input low, 0.08837 ns, 0.007594 pF: table 1.6235 V, fresh 1.5768 V, +2.96%.
The worst hdll point is hdll xnor2_1 B to Y when A, input low, 0.1443 ns, 0.01481 pF: table 1.5521 V, fresh 1.5108 V, +2.73%.

## Cost

| figure | value |
|---|---|
| curves | 108 |
| bisections | 9543 |
| glitch transients | 91573 |
| brackets from neighbours that had to be widened | 0 |
| decks | 303 |
| deck CPU time (s) | 1883 |
| stage wall time (s) | 399 |

The tables were made by `bin/mazarc immunity -corner tt_025C_1v80`, and decks found in the deck cache count no time.

## Liberty

OpenSTA reads noise_immunity_low and noise_immunity_high groups under a noise_lut_template with no warning, so the written Liberty carries the tables of each arc state in its timing group as well. A table with a no-flip entry stays in the side model alone. OpenSTA reads a group with an undefined template or an unknown table variable with no warning either, so its silence shows only that the groups do no harm to it, not that it uses them.

Made by `bin/mazarc playback -corner tt_025C_1v80`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, the middle in 1/width on the width axis and the middle in load on the load axis. A width midpoint is judged in 1/width, as the side model reads the table, and linearly in width, as a Liberty reader reads the same table. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at 5% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals.
