.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

INV_1
=====

INV_1 is an inverter. Its function is Y = !A.

It is 3 sites wide, 4.7952 um² (signoff lvs), with 1.50 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__inv_1 is 3.7536 um², and INV_1 is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 2.66
     - 
   * - Y
     - output
     - 
     - !A

Every figure below comes from the Liberty of ubchain char and of the kit, read at the middle point of the tables, 100 ps input slew (20 to 80%) and 5.00 fF load. Energy is the internal energy of a rising and a falling output together, from the Liberty's internal_power tables. The kit's delays are those of the same input edges, and a delay ratio compares the slower edges.

.. list-table:: Arcs beside sky130_fd_sc_hd (ratio: ubchain over the kit)
   :header-rows: 1

   * - Corner
     - Arc
     - Delay rise / fall (ps)
     - Slew rise / fall (ps)
     - Energy (fJ)
     - Kit cell
     - Kit delay (ps)
     - Delay ratio
     - Kit energy (fJ)
     - Energy ratio
   * - tt_025C_1v80
     - A to Y
     - 74.8 / 56.1
     - 57.1 / 39.3
     - 5.65
     - inv_1
     - 84.2 / 58.9
     - 0.889
     - 5.27
     - 1.07
   * - ss_125C_1v60
     - A to Y
     - 84.7 / 77.8
     - 66.2 / 47.6
     - 4.90
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to Y
     - 111 / 74.0
     - 74.0 / 38.8
     - 4.59
     - inv_1
     - 138 / 86.6
     - 0.801
     - 4.71
     - 0.975
   * - ff_n40C_1v95
     - A to Y
     - 66.7 / 38.9
     - 54.3 / 35.0
     - 6.50
     - inv_1
     - 68.6 / 35.0
     - 0.972
     - 6.28
     - 1.03
   * - ff_125C_1v95
     - A to Y
     - 53.3 / 45.2
     - 55.0 / 39.9
     - 9.89
     - no kit Liberty
     - 
     - 
     - 
     - 

The kit ships no Liberty of sky130_fd_sc_hd at ss_125C_1v60 and ff_125C_1v95, so those rows have no kit figure.

.. list-table:: Arcs beside sky130_fd_sc_hs at tt_025C_1v80, its only full-voltage corner
   :header-rows: 1

   * - Arc
     - Delay rise / fall (ps)
     - Energy (fJ)
     - Kit cell
     - Kit delay (ps)
     - Delay ratio
     - Kit energy (fJ)
     - Energy ratio
   * - A to Y
     - 74.8 / 56.1
     - 5.65
     - inv_1
     - 61.9 / 42.8
     - 1.21
     - 13.7
     - 0.413

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - inv_1
     - 0.91
     - 2.05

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
     - 0.265
     - inv_1
     - 0.00533
     - 49.8
     - 0.156
     - 1.70
   * - ss_125C_1v60
     - 4.31
     - inv_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.00274
     - inv_1
     - 0.000271
     - 10.1
     - 
     - 
   * - ff_n40C_1v95
     - 0.0659
     - inv_1
     - 0.00315
     - 21.0
     - 
     - 
   * - ff_125C_1v95
     - 210
     - inv_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: INV_1.svg
   :alt: delay of A to Y against load at tt_025C_1v80

Spread
------

The rise and fall delays of every arc must not differ by more than 25% of the larger one at the middle table point at tt_025C_1v80. The limit is the project's own, and holds for ubchain's arcs only. The comparable kit cells are read at the same point.

.. list-table:: Spread at tt_025C_1v80, 100 ps and 5.00 fF
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - A to Y
     - 74.8
     - 56.1
     - 25.0%
     - 30.1% (inv_1)
     - 30.8% (inv_1)

No arc misses the limit.
