* pin directions that disagree with the devices
.SUBCKT output_as_input A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:I
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS output_as_input
.SUBCKT input_as_output A VGND VNB VPB VPWR Y
*.PININFO A:O VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS input_as_output
.SUBCKT output_as_inout A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:B
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS output_as_inout
.SUBCKT output_unlisted A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I
*.PININFO VPB:I VPWR:I
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS output_unlisted
.SUBCKT stranger A VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS stranger
.SUBCKT split_pininfo A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I
*.PININFO VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS split_pininfo
