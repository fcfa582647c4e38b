* CARRYN_2: CON = !(A&B | A&CI | B&CI), two CARRYN_1 mirror stages in parallel
* both stages use one n and one p share node, so the two CI devices sit together between the CON contacts
* row: rail A share B rail B . A CON CI share CI CON A . B rail B share A rail
.SUBCKT CARRYN_2 A B CI CON VPWR VGND VPB VNB
*.PININFO A:I B:I CI:I CON:O VPWR:P VGND:G VPB:P VNB:G
MN1 n_share A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN2 n_share B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN3 CON CI n_share VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN4 CON A n_series_left VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN5 n_series_left B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN6 n_series_right B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN7 CON A n_series_right VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN8 CON CI n_share VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN9 n_share B VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MN10 n_share A VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
MP1 p_share A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP2 p_share B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP3 CON CI p_share VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP4 CON A p_series_left VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP5 p_series_left B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP6 p_series_right B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP7 CON A p_series_right VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP8 CON CI p_share VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP9 p_share B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MP10 p_share A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS CARRYN_2
