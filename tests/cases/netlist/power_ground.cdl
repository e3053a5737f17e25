* one bulk port for both wells, and a supply that is also the nmos bulk
.SUBCKT shared_bulk A VGND VB VPWR Y
MMP1 Y A VPWR VB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS shared_bulk
.SUBCKT power_as_pwell A VGND VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VPWR nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS power_as_pwell
