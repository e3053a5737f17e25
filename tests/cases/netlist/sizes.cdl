* a width with an unknown suffix, a half finger and a mult the models ignore
.SUBCKT bad_width A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0x l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS bad_width
.SUBCKT half_finger A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15 mult=1
.ENDS half_finger
.SUBCKT no_length A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS no_length
.SUBCKT double_mult A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=2
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS double_mult
