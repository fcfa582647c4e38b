.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

INV_4
=====

INV_4 is an inverter at four times INV_1's drive. Its function is Y = !A.

It is 5 sites wide, 7.9920 um² (signoff lvs), with 2.66 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__inv_4 is 6.2560 um², and INV_4 is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 10.4
     - 
   * - Y
     - output
     - 
     - !A

Every figure below comes from the Liberty of ubchain char and of the kit, read at the middle point of the tables, 100 ps input slew (20 to 80%) and 20.0 fF load. Energy is the internal energy of a rising and a falling output together, from the Liberty's internal_power tables. The kit's delays are those of the same input edges, and a delay ratio compares the slower edges.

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
     - 72.6 / 54.3
     - 55.1 / 38.2
     - 17.6
     - inv_4
     - 96.4 / 56.6
     - 0.753
     - 17.0
     - 1.04
   * - ss_125C_1v60
     - A to Y
     - 82.2 / 75.5
     - 63.5 / 45.7
     - 15.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to Y
     - 107 / 72.1
     - 69.9 / 37.5
     - 14.2
     - inv_4
     - 169 / 84.6
     - 0.637
     - 14.6
     - 0.970
   * - ff_n40C_1v95
     - A to Y
     - 64.8 / 37.4
     - 52.8 / 34.1
     - 20.8
     - inv_4
     - 79.6 / 34.2
     - 0.813
     - 19.5
     - 1.07
   * - ff_125C_1v95
     - A to Y
     - 51.4 / 43.6
     - 53.3 / 38.9
     - 34.6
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
     - 72.6 / 54.3
     - 17.6
     - inv_4
     - 75.4 / 44.8
     - 0.962
     - 39.3
     - 0.448

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - inv_4
     - 0.95
     - 1.97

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
     - 1.06
     - inv_4
     - 0.00446
     - 238
     - 0.123
     - 8.62
   * - ss_125C_1v60
     - 17.2
     - inv_4
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0109
     - inv_4
     - 0.00105
     - 10.4
     - 
     - 
   * - ff_n40C_1v95
     - 0.264
     - inv_4
     - 0.0125
     - 21.2
     - 
     - 
   * - ff_125C_1v95
     - 840
     - inv_4
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: INV_4.svg
   :alt: delay of A to Y against load at tt_025C_1v80

Spread
------

The rise and fall delays of every arc must not differ by more than 25% of the larger one at the middle table point at tt_025C_1v80. The limit is the project's own, and holds for ubchain's arcs only. The comparable kit cells are read at the same point.

.. list-table:: Spread at tt_025C_1v80, 100 ps and 20.0 fF
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - A to Y
     - 72.6
     - 54.3
     - 25.2%
     - 41.3% (inv_4)
     - 40.7% (inv_4)

.. list-table:: Misses
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
   * - A to Y
     - 72.6
     - 54.3
     - 25.2%
