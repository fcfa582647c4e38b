* TAP: ties the n-well to VPWR and the substrate to VGND
* the taps extract as wires, so the cell has no device and no well ports
.SUBCKT TAP VPWR VGND
*.PININFO VPWR:P VGND:G
.ENDS TAP
