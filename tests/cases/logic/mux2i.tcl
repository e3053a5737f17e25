cell mux2i
ports {A0 A1 S VGND VNB VPB VPWR Y}
pins {
    A0 {direction input role signal}
    A1 {direction input role signal}
    S {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y {direction output role signal}
}
devices {
    {name MP0 type pmos gate S nets {select_bar VPWR}}
    {name MN0 type nmos gate S nets {select_bar VGND}}
    {name MP1 type pmos gate S nets {VPWR upper0}}
    {name MP2 type pmos gate A0 nets {upper0 Y}}
    {name MP3 type pmos gate select_bar nets {VPWR upper1}}
    {name MP4 type pmos gate A1 nets {upper1 Y}}
    {name MN1 type nmos gate A0 nets {Y lower0}}
    {name MN2 type nmos gate select_bar nets {lower0 VGND}}
    {name MN3 type nmos gate A1 nets {Y lower1}}
    {name MN4 type nmos gate S nets {lower1 VGND}}
}
