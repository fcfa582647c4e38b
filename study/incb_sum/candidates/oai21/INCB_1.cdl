* INCB_1: S = A ^ CI, CO = A & CI
* the sum is an oai21 of A, CI and carry_bar with its own inverter, so that the
* CO pin drives nothing inside the cell and its load does not reach S
.SUBCKT INCB_1 A CI S CO VPWR VGND VPB VNB
*.PININFO A:I CI:I S:O CO:O VPWR:P VGND:G VPB:P VNB:G
MN1 carry_bar CI carry_stack VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MN2 carry_stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP1 carry_bar CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP2 carry_bar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN3 CO carry_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 CO carry_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=1.15 l=0.15
MN4 sum_bar CI sum_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 sum_bar A sum_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 sum_stack carry_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MP4 sum_up CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP5 sum_bar A sum_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP6 sum_bar carry_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN7 S sum_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP7 S sum_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS INCB_1
