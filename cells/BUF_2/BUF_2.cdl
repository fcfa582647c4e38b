* BUF_2: X = A, an inverter driving a two-finger inverter
.SUBCKT BUF_2 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
MN1 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP1 inner A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
MN2 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN3 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP2 X inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
MP3 X inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
.ENDS BUF_2
