cell bridge
ports {A B C D E VGND VNB VPB VPWR Y}
pins {
    A {direction input role signal}
    B {direction input role signal}
    C {direction input role signal}
    D {direction input role signal}
    E {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB {direction supply role pwell}
    VPB {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y {direction output role signal}
}
devices {
    {name MN0 type nmos gate A nets {Y left}}
    {name MN1 type nmos gate B nets {Y right}}
    {name MN2 type nmos gate E nets {left right}}
    {name MN3 type nmos gate C nets {left VGND}}
    {name MN4 type nmos gate D nets {right VGND}}
    {name MP0 type pmos gate A nets {VPWR top}}
    {name MP1 type pmos gate B nets {top Y}}
    {name MP2 type pmos gate C nets {VPWR bottom}}
    {name MP3 type pmos gate D nets {bottom Y}}
    {name MP4 type pmos gate E nets {top bottom}}
}
