cell floating_node
ports {A TE VGND VNB VPB VPWR Y}
pins {
    A {direction input role signal}
    TE {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y {direction output role signal}
}
devices {
    {name MP0 type pmos gate A nets {VPWR upper}}
    {name MP1 type pmos gate TE nets {upper held}}
    {name MN0 type nmos gate A nets {held lower}}
    {name MN1 type nmos gate TE nets {lower VGND}}
    {name MP2 type pmos gate held nets {VPWR Y}}
    {name MN2 type nmos gate held nets {Y VGND}}
}
