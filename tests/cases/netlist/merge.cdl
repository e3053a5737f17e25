* fingers in both channel orders, and devices that must stay apart
.SUBCKT merge_inv A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1
MMP1 VPWR A Y VPB pfet_01v8_hvt m=1 w=0.5 l=0.18 mult=3
MMP2 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN1 VGND A Y VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN2 Y A VGND VNB nfet_01v8_lvt m=1 w=0.65 l=0.15 mult=1
MMN3 Y A VGND VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS merge_inv
