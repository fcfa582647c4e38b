.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

INCB_1
======

INCB_1 is a half adder for incrementers: sum and carry of A and CI. Its function is S = A^CI, CO = A&CI.

It is 10 sites wide, 15.9840 um² (signoff lvs), with 6.81 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__ha_1 is 12.5120 um², and INCB_1 is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 3.46
     - 
   * - CI
     - input
     - 3.85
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
     - 296 / 265
     - 169 / 77.4
     - 20.8
     - ha_1
     - 153 / 321
     - 0.924
     - 14.0
     - 1.49
   * - tt_025C_1v80
     - CI to S
     - 272 / 257
     - 169 / 77.3
     - 19.8
     - ha_1
     - 142 / 302
     - 0.901
     - 14.1
     - 1.40
   * - tt_025C_1v80
     - A to CO
     - 116 / 152
     - 60.0 / 43.5
     - 18.5
     - ha_1
     - 166 / 226
     - 0.671
     - 14.6
     - 1.27
   * - tt_025C_1v80
     - CI to CO
     - 111 / 128
     - 60.3 / 40.9
     - 16.6
     - ha_1
     - 165 / 210
     - 0.611
     - 14.6
     - 1.14
   * - ss_125C_1v60
     - A to S
     - 396 / 394
     - 222 / 126
     - 17.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to S
     - 363 / 380
     - 222 / 126
     - 16.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - A to CO
     - 162 / 200
     - 77.5 / 66.3
     - 15.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to CO
     - 154 / 168
     - 77.6 / 62.8
     - 13.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to S
     - 507 / 473
     - 297 / 108
     - 15.8
     - ha_1
     - 270 / 757
     - 0.670
     - 9.56
     - 1.66
   * - ss_n40C_1v60
     - CI to S
     - 462 / 457
     - 297 / 108
     - 15.3
     - ha_1
     - 256 / 723
     - 0.638
     - 9.54
     - 1.60
   * - ss_n40C_1v60
     - A to CO
     - 168 / 235
     - 90.9 / 56.8
     - 14.3
     - ha_1
     - 298 / 480
     - 0.489
     - 9.83
     - 1.46
   * - ss_n40C_1v60
     - CI to CO
     - 162 / 190
     - 90.9 / 52.7
     - 13.0
     - ha_1
     - 292 / 448
     - 0.425
     - 9.78
     - 1.33
   * - ff_n40C_1v95
     - A to S
     - 227 / 189
     - 130 / 55.7
     - 23.7
     - ha_1
     - 102 / 203
     - 1.12
     - 14.4
     - 1.65
   * - ff_n40C_1v95
     - CI to S
     - 209 / 187
     - 130 / 55.7
     - 22.6
     - ha_1
     - 93.8 / 192
     - 1.09
     - 14.6
     - 1.55
   * - ff_n40C_1v95
     - A to CO
     - 88.9 / 119
     - 52.7 / 32.0
     - 21.1
     - ha_1
     - 111 / 156
     - 0.762
     - 15.2
     - 1.39
   * - ff_n40C_1v95
     - CI to CO
     - 84.0 / 102
     - 53.2 / 30.6
     - 19.1
     - ha_1
     - 109 / 145
     - 0.703
     - 15.3
     - 1.25
   * - ff_125C_1v95
     - A to S
     - 210 / 174
     - 121 / 66.5
     - 26.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to S
     - 193 / 177
     - 121 / 66.5
     - 25.5
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - A to CO
     - 90.9 / 114
     - 51.2 / 39.1
     - 23.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to CO
     - 89.2 / 97.2
     - 51.6 / 37.9
     - 21.9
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
     - 296 / 265
     - 20.8
     - ha_1
     - 194 / 169
     - 1.53
     - 76.2
     - 0.273
   * - CI to S
     - 272 / 257
     - 19.8
     - ha_1
     - 199 / 156
     - 1.37
     - 76.1
     - 0.260
   * - A to CO
     - 116 / 152
     - 18.5
     - ha_1
     - 112 / 137
     - 1.11
     - 70.0
     - 0.265
   * - CI to CO
     - 111 / 128
     - 16.6
     - ha_1
     - 112 / 130
     - 0.983
     - 72.7
     - 0.229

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
     - 0.609
     - ha_1
     - 0.00781
     - 77.9
     - 0.157
     - 3.88
   * - ss_125C_1v60
     - 10.9
     - ha_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0166
     - ha_1
     - 0.000715
     - 23.2
     - 
     - 
   * - ff_n40C_1v95
     - 0.152
     - ha_1
     - 0.00791
     - 19.2
     - 
     - 
   * - ff_125C_1v95
     - 460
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
     - 296
     - 265
     - 10.7%
     - 52.3% (ha_1)
     - 13.1% (ha_1)
   * - CI to S
     - 272
     - 257
     - 5.6%
     - 52.9% (ha_1)
     - 21.6% (ha_1)
   * - A to CO
     - 116
     - 152
     - 23.7%
     - 26.5% (ha_1)
     - 18.2% (ha_1)
   * - CI to CO
     - 111
     - 128
     - 13.5%
     - 21.3% (ha_1)
     - 13.9% (ha_1)

No arc misses the limit.
