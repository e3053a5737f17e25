cell nand2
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
    {name MP0 type pmos gate A nets {VPWR Y}}
    {name MP1 type pmos gate B nets {Y VPWR}}
    {name MN0 type nmos gate A nets {Y middle}}
    {name MN1 type nmos gate B nets {middle VGND}}
}
