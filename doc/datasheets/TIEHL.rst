.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

TIEHL
=====

TIEHL is a tie cell with a high and a low output. Its function is HI = 1, LO = 0.

It is 3 sites wide, 4.7952 um² (signoff lvs), with 1.77 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__conb_1 is 3.7536 um², and TIEHL is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - HI
     - output
     - 
     - 1
   * - LO
     - output
     - 
     - 0

.. list-table:: Leakage, the Liberty's cell_leakage_power
   :header-rows: 1

   * - Corner
     - Leakage (nW)
     - Kit cell
     - sky130_fd_sc_hd (nW)
     - Ratio
     - sky130_fd_sc_hs (nW)
     - Ratio
   * - tt_025C_1v80
     - 0
     - conb_1
     - 0.00324
     - 0
     - 0.0000300
     - 0
   * - ss_125C_1v60
     - 0
     - conb_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0
     - conb_1
     - 0.00256
     - 0
     - 
     - 
   * - ff_n40C_1v95
     - 0
     - conb_1
     - 0.00380
     - 0
     - 
     - 
   * - ff_125C_1v95
     - 0
     - conb_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

Spread
------

TIEHL has no timing arc, so it has no spread.
