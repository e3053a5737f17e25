cell xnor2
ports {A B VGND VNB VPB VPWR Y}
pins {
    A {direction input role signal}
    B {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y {direction output role signal}
}
devices {
    {name MP0 type pmos gate A nets {VPWR nand}}
    {name MP1 type pmos gate B nets {VPWR nand}}
    {name MN0 type nmos gate A nets {VGND stack}}
    {name MN1 type nmos gate B nets {stack nand}}
    {name MP2 type pmos gate A nets {VPWR upper}}
    {name MP3 type pmos gate B nets {upper Y}}
    {name MP4 type pmos gate nand nets {Y VPWR}}
    {name MN2 type nmos gate nand nets {Y lower}}
    {name MN3 type nmos gate A nets {lower VGND}}
    {name MN4 type nmos gate B nets {VGND lower}}
}
