cell latch_loop
ports {A VGND VNB VPB VPWR Y}
pins {
    A {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y {direction output role signal}
}
devices {
    {name MP0 type pmos gate A nets {VPWR upper}}
    {name MP1 type pmos gate feedback nets {upper Y}}
    {name MN0 type nmos gate A nets {Y VGND}}
    {name MN1 type nmos gate feedback nets {Y VGND}}
    {name MP2 type pmos gate Y nets {VPWR feedback}}
    {name MN2 type nmos gate Y nets {feedback VGND}}
}
