cell einvp
ports {A TE VGND VNB VPB VPWR Z}
pins {
    A {direction input role signal}
    TE {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Z {direction output role signal}
}
devices {
    {name MP0 type pmos gate TE nets {enable_bar VPWR}}
    {name MN0 type nmos gate TE nets {enable_bar VGND}}
    {name MP1 type pmos gate enable_bar nets {VPWR upper}}
    {name MP2 type pmos gate A nets {upper Z}}
    {name MN1 type nmos gate A nets {Z lower}}
    {name MN2 type nmos gate TE nets {lower VGND}}
}
