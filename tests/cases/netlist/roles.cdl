* ports that get no role
.SUBCKT loose_port A NC VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS loose_port
.SUBCKT pull_up_gate A P VGND VNB VPB VPWR Y
MMP0 P A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMP1 Y P VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS pull_up_gate
.SUBCKT no_ground A VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
.ENDS no_ground
