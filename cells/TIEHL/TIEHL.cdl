* TIEHL: HI = 1, LO = 0
* each device is gated by the other's output, so neither gate is tied to a rail
.SUBCKT TIEHL HI LO VPWR VGND VPB VNB
*.PININFO HI:O LO:O VPWR:P VGND:G VPB:P VNB:G
MP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS TIEHL
