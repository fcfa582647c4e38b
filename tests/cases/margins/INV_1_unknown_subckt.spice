* an INV_1 whose nfet is a subcircuit that no file defines, so ngspice stops before the first analysis
.subckt INV_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB nokit_nfet w=0.69 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
