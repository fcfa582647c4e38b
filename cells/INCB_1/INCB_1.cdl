* INCB_1: S = A ^ CI, CO = A & CI
* CI rides the nand next to carry_bar and the carry inverter is full size, so
* CI to CO is two fast stages; the nand's pull-ups and the whole sum side
* (oai21 and inverter) are kept small so that they load CI lightly
.SUBCKT INCB_1 A CI S CO VPWR VGND VPB VNB
*.PININFO A:I CI:I S:O CO:O VPWR:P VGND:G VPB:P VNB:G
MN1 carry_bar CI carry_stack VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MN2 carry_stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MP1 carry_bar CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP2 carry_bar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MN3 CO carry_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MP3 CO carry_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=1.15 l=0.15
MN4 sum_bar carry_bar sum_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 sum_down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 sum_down CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 sum_bar carry_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP5 sum_bar A sum_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP6 sum_up CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN7 S sum_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
MP7 S sum_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS INCB_1
