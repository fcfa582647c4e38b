* GPC_1: G = GH | PH&GL, P = PH&PL, the group generate and propagate of a prefix node
* GH drives the pull-up next to VPWR, so generate_up stays high while PH toggles
.SUBCKT GPC_1 GH PH GL PL G P VPWR VGND VPB VNB
*.PININFO GH:I PH:I GL:I PL:I G:O P:O VPWR:P VGND:G VPB:P VNB:G
MN1 generate_bar GH VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MN2 generate_bar PH generate_stack VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MN3 generate_stack GL VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MP1 generate_up GH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
MP2 generate_bar PH generate_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
MP3 generate_bar GL generate_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
MN4 G generate_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MP4 G generate_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN5 propagate_bar PH propagate_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 propagate_stack PL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP5 propagate_bar PH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP6 propagate_bar PL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN7 P propagate_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MP7 P propagate_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS GPC_1
