.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

INCB_1
======

INCB_1 is a half adder for incrementers: sum and carry of A and CI. Its function is S = A^CI, CO = A&CI.

It is 10 sites wide, 15.9840 um² (signoff lvs), with 7.24 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__ha_1 is 12.5120 um², and INCB_1 is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 6.17
     - 
   * - CI
     - input
     - 5.22
     - 
   * - S
     - output
     - 
     - A^CI
   * - CO
     - output
     - 
     - A&CI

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
     - A to S
     - 220 / 255
     - 200 / 76.6
     - 20.4
     - ha_1
     - 153 / 321
     - 0.796
     - 14.0
     - 1.46
   * - tt_025C_1v80
     - CI to S
     - 227 / 247
     - 200 / 78.0
     - 19.5
     - ha_1
     - 142 / 302
     - 0.816
     - 14.1
     - 1.39
   * - tt_025C_1v80
     - A to CO
     - 104 / 128
     - 48.0 / 31.4
     - 17.0
     - ha_1
     - 166 / 226
     - 0.565
     - 14.6
     - 1.17
   * - tt_025C_1v80
     - CI to CO
     - 100 / 120
     - 48.3 / 32.0
     - 13.8
     - ha_1
     - 165 / 210
     - 0.572
     - 14.6
     - 0.947
   * - ss_125C_1v60
     - A to S
     - 306 / 381
     - 269 / 140
     - 17.0
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to S
     - 316 / 366
     - 269 / 140
     - 16.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - A to CO
     - 147 / 164
     - 62.8 / 47.5
     - 14.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to CO
     - 140 / 156
     - 62.9 / 48.3
     - 11.6
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to S
     - 377 / 449
     - 342 / 104
     - 15.5
     - ha_1
     - 270 / 757
     - 0.593
     - 9.56
     - 1.63
   * - ss_n40C_1v60
     - CI to S
     - 394 / 431
     - 342 / 104
     - 15.0
     - ha_1
     - 256 / 723
     - 0.597
     - 9.54
     - 1.58
   * - ss_n40C_1v60
     - A to CO
     - 152 / 191
     - 74.1 / 40.8
     - 13.3
     - ha_1
     - 298 / 480
     - 0.398
     - 9.83
     - 1.35
   * - ss_n40C_1v60
     - CI to CO
     - 147 / 181
     - 74.1 / 42.1
     - 11.0
     - ha_1
     - 292 / 448
     - 0.404
     - 9.78
     - 1.12
   * - ff_n40C_1v95
     - A to S
     - 162 / 183
     - 155 / 54.8
     - 23.1
     - ha_1
     - 102 / 203
     - 0.903
     - 14.4
     - 1.60
   * - ff_n40C_1v95
     - CI to S
     - 166 / 180
     - 155 / 58.5
     - 22.1
     - ha_1
     - 93.8 / 192
     - 0.936
     - 14.6
     - 1.51
   * - ff_n40C_1v95
     - A to CO
     - 78.4 / 105
     - 41.4 / 24.0
     - 19.3
     - ha_1
     - 111 / 156
     - 0.673
     - 15.2
     - 1.27
   * - ff_n40C_1v95
     - CI to CO
     - 75.5 / 96.0
     - 41.7 / 24.5
     - 15.8
     - ha_1
     - 109 / 145
     - 0.664
     - 15.3
     - 1.03
   * - ff_125C_1v95
     - A to S
     - 149 / 170
     - 145 / 70.5
     - 26.0
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to S
     - 151 / 173
     - 144 / 73.6
     - 25.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - A to CO
     - 81.2 / 98.0
     - 40.6 / 29.1
     - 22.0
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to CO
     - 80.4 / 89.9
     - 41.0 / 29.7
     - 18.8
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
   * - A to S
     - 220 / 255
     - 20.4
     - ha_1
     - 194 / 169
     - 1.31
     - 76.2
     - 0.268
   * - CI to S
     - 227 / 247
     - 19.5
     - ha_1
     - 199 / 156
     - 1.24
     - 76.1
     - 0.257
   * - A to CO
     - 104 / 128
     - 17.0
     - ha_1
     - 112 / 137
     - 0.931
     - 70.0
     - 0.243
   * - CI to CO
     - 100 / 120
     - 13.8
     - ha_1
     - 112 / 130
     - 0.919
     - 72.7
     - 0.190

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - ha_1
     - 0.65
     - 2.66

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
     - 0.654
     - ha_1
     - 0.00781
     - 83.7
     - 0.157
     - 4.17
   * - ss_125C_1v60
     - 11.4
     - ha_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0193
     - ha_1
     - 0.000715
     - 27.1
     - 
     - 
   * - ff_n40C_1v95
     - 0.167
     - ha_1
     - 0.00791
     - 21.1
     - 
     - 
   * - ff_125C_1v95
     - 501
     - ha_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: INCB_1.svg
   :alt: delay of CI to CO against load at tt_025C_1v80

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
   * - A to S
     - 220
     - 255
     - 13.7%
     - 52.3% (ha_1)
     - 13.1% (ha_1)
   * - CI to S
     - 227
     - 247
     - 7.9%
     - 52.9% (ha_1)
     - 21.6% (ha_1)
   * - A to CO
     - 104
     - 128
     - 19.0%
     - 26.5% (ha_1)
     - 18.2% (ha_1)
   * - CI to CO
     - 100
     - 120
     - 16.1%
     - 21.3% (ha_1)
     - 13.9% (ha_1)

No arc misses the limit.
