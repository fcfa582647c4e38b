.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

BUF_2
=====

BUF_2 is a buffer at twice the unit drive. Its function is X = A.

It is 5 sites wide, 7.9920 um² (signoff lvs), with 2.74 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__buf_2 is 5.0048 um², and BUF_2 is 1.60 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 2.80
     - 
   * - X
     - output
     - 
     - A

Every figure below comes from the Liberty of ubchain char and of the kit, read at the middle point of the tables, 100 ps input slew (20 to 80%) and 10.0 fF load. Energy is the internal energy of a rising and a falling output together, from the Liberty's internal_power tables. The kit's delays are those of the same input edges, and a delay ratio compares the slower edges.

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
     - A to X
     - 105 / 119
     - 48.3 / 32.6
     - 31.8
     - buf_2
     - 138 / 158
     - 0.752
     - 26.8
     - 1.19
   * - ss_125C_1v60
     - A to X
     - 140 / 152
     - 62.2 / 48.8
     - 26.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to X
     - 150 / 173
     - 75.3 / 41.9
     - 24.8
     - buf_2
     - 238 / 292
     - 0.594
     - 21.5
     - 1.15
   * - ff_n40C_1v95
     - A to X
     - 81.5 / 99.2
     - 42.5 / 25.7
     - 36.8
     - buf_2
     - 95.0 / 113
     - 0.878
     - 30.0
     - 1.23
   * - ff_125C_1v95
     - A to X
     - 84.1 / 91.9
     - 40.7 / 31.0
     - 43.7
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
   * - A to X
     - 105 / 119
     - 31.8
     - buf_2
     - 104 / 119
     - 0.996
     - 33.7
     - 0.946

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - buf_2
     - 0.92
     - 0.97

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
     - 0.781
     - buf_2
     - 0.00393
     - 199
     - 0.0750
     - 10.4
   * - ss_125C_1v60
     - 12.8
     - buf_2
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.00820
     - buf_2
     - 0.000872
     - 9.41
     - 
     - 
   * - ff_n40C_1v95
     - 0.190
     - buf_2
     - 0.0102
     - 18.6
     - 
     - 
   * - ff_125C_1v95
     - 601
     - buf_2
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: BUF_2.svg
   :alt: delay of A to X against load at tt_025C_1v80

Spread
------

The rise and fall delays of every arc must not differ by more than 25% of the larger one at the middle table point at tt_025C_1v80. The limit is the project's own, and holds for ubchain's arcs only. The comparable kit cells are read at the same point.

.. list-table:: Spread at tt_025C_1v80, 100 ps and 10.0 fF
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - A to X
     - 105
     - 119
     - 11.6%
     - 13.0% (buf_2)
     - 13.1% (buf_2)

No arc misses the limit.
