* FILL_1: one site of rails, well and implant, with no device
.SUBCKT FILL_1 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ENDS FILL_1
