* the pfet's first line was commented out, its continuation was not
.SUBCKT comment_inv A VGND VNB VPB VPWR Y
*MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
.ENDS comment_inv
