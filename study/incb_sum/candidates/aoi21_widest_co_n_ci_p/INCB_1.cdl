* INCB_1: S = A ^ CI, CO = A & CI
* the sum gate, an aoi21 of A, CI and both_low, takes nothing from the CO pin, so the load
* on CO does not reach S and carry_bar drives the CO inverter alone
* CI is on top of both n stacks, and with A held high their stack nodes rest at VGND
.SUBCKT INCB_1 A CI S CO VPWR VGND VPB VNB
*.PININFO A:I CI:I S:O CO:O VPWR:P VGND:G VPB:P VNB:G
MN1 carry_bar CI carry_stack VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MN2 carry_stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MP1 carry_bar CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP2 carry_bar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN3 CO carry_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MP3 CO carry_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=1.15 l=0.15
MN4 both_low CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 both_low A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 both_low CI low_stack VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP5 low_stack A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN6 S both_low VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN7 S CI aoi_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN8 aoi_stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP6 sum_up both_low VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP7 S CI sum_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP8 S A sum_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS INCB_1
