* a model name from another flavour
.SUBCKT nch_inv A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nch m=1 w=0.65 l=0.15 mult=1
.ENDS nch_inv
