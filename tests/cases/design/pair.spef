*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR "Mazarc"
*PROGRAM "Mazarc"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
y O

*D_NET a 2
*CONN
*P a I
*I u1:B I *D sky130_fd_sc_hd__nand3b_1
*I u\$2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 u1:B 1
2 u\$2:B 1
*RES
1 a u1:B 12.5
2 a u\$2:B 12.5
*END

*D_NET b 1.5
*CONN
*P b I
*I u1:C I *D sky130_fd_sc_hd__nand3b_1
*CAP
1 u1:C 1.5
*RES
1 b u1:C 12.5
*END

*D_NET y 1.5
*CONN
*I u\$2:Y O *D sky130_fd_sc_hd__xnor2_1
*P y O
*CAP
1 y 1.5
*RES
1 u\$2:Y y 12.5
*END

*D_NET n1 1.5
*CONN
*I u1:Y O *D sky130_fd_sc_hd__nand3b_1
*I u\$2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 u\$2:A 1.5
*RES
1 u1:Y u\$2:A 12.5
*END
