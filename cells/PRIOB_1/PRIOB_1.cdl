* PRIOB_1: GRANT = REQ & EN_IN, EN_OUT = EN_IN & !REQ
* EN_IN rides the top of the enable nand and the foot of the grant stack, so neither
* stack node moves while REQ = 0; the request_bar pull-up and the grant side are minimum size
.SUBCKT PRIOB_1 REQ EN_IN GRANT EN_OUT VPWR VGND VPB VNB
*.PININFO REQ:I EN_IN:I GRANT:O EN_OUT:O VPWR:P VGND:G VPB:P VNB:G
MN1 request_bar REQ VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MP1 request_bar REQ VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN2 enable_nand EN_IN enable_stack VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
MN3 enable_stack request_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.86 l=0.15
MP2 enable_nand EN_IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP3 enable_nand request_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN4 EN_OUT enable_nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP4 EN_OUT enable_nand VPWR VPB sky130_fd_pr__pfet_01v8 w=1.15 l=0.15
MN5 grant_nand REQ grant_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 grant_stack EN_IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP5 grant_nand EN_IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP6 grant_nand REQ VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN7 GRANT grant_nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP7 GRANT grant_nand VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS PRIOB_1
