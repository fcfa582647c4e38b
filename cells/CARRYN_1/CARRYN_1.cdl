* CARRYN_1: CON = !(A&B | A&CI | B&CI), one mirror stage
* CI drives the devices next to CON, so the rippling input sees the least stack
.SUBCKT CARRYN_1 A B CI CON VPWR VGND VPB VNB
*.PININFO A:I B:I CI:I CON:O VPWR:P VGND:G VPB:P VNB:G
MN1 CON A n_series VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN2 n_series B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN3 CON CI n_share VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN4 n_share A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN5 n_share B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP1 CON A p_series VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP2 p_series B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP3 CON CI p_share VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP4 p_share A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP5 p_share B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS CARRYN_1
