* INV_4: Y = !A, four fingers of INV_1's devices
.SUBCKT INV_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS INV_4
