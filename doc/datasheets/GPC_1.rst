.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

GPC_1
=====

GPC_1 is a group generate and propagate cell for carry look-ahead. Its function is G = GH|(PH&GL), P = PH&PL.

It is 10 sites wide, 15.9840 um² (signoff lvs), with 6.40 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__a21o_1 is 7.5072 um², and GPC_1 is 2.13 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - GH
     - input
     - 2.64
     - 
   * - PH
     - input
     - 3.74
     - 
   * - GL
     - input
     - 2.43
     - 
   * - PL
     - input
     - 1.75
     - 
   * - G
     - output
     - 
     - GH|(PH&GL)
   * - P
     - output
     - 
     - PH&PL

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
     - GH to G
     - 134 / 180
     - 80.2 / 43.6
     - 27.7
     - a21o_1
     - 104 / 180
     - 0.997
     - 21.4
     - 1.30
   * - tt_025C_1v80
     - GL to G
     - 138 / 157
     - 80.9 / 43.6
     - 22.9
     - a21o_1
     - 133 / 204
     - 0.768
     - 27.7
     - 0.827
   * - tt_025C_1v80
     - PH to G
     - 137 / 139
     - 80.9 / 42.5
     - 20.7
     - a21o_1
     - 130 / 183
     - 0.760
     - 24.2
     - 0.855
   * - tt_025C_1v80
     - PH to P
     - 146 / 139
     - 80.7 / 39.2
     - 17.6
     - no comparable arc
     - 
     - 
     - 
     - 
   * - tt_025C_1v80
     - PL to P
     - 147 / 153
     - 80.6 / 40.0
     - 18.6
     - no comparable arc
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - GH to G
     - 183 / 240
     - 106 / 65.6
     - 23.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - GL to G
     - 198 / 208
     - 108 / 65.6
     - 19.0
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - PH to G
     - 193 / 186
     - 108 / 64.3
     - 17.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - PH to P
     - 213 / 187
     - 109 / 59.7
     - 14.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - PL to P
     - 224 / 206
     - 109 / 60.8
     - 15.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - GH to G
     - 204 / 291
     - 138 / 57.3
     - 20.8
     - a21o_1
     - 183 / 368
     - 0.791
     - 17.7
     - 1.18
   * - ss_n40C_1v60
     - GL to G
     - 216 / 253
     - 139 / 57.4
     - 17.9
     - a21o_1
     - 231 / 409
     - 0.619
     - 20.9
     - 0.859
   * - ss_n40C_1v60
     - PH to G
     - 212 / 224
     - 139 / 56.3
     - 16.2
     - a21o_1
     - 224 / 373
     - 0.600
     - 18.6
     - 0.872
   * - ss_n40C_1v60
     - PH to P
     - 232 / 217
     - 138 / 52.5
     - 13.9
     - no comparable arc
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - PL to P
     - 240 / 241
     - 137 / 53.3
     - 14.6
     - no comparable arc
     - 
     - 
     - 
     - 
   * - ff_n40C_1v95
     - GH to G
     - 99.1 / 144
     - 62.7 / 33.1
     - 31.0
     - a21o_1
     - 62.4 / 101
     - 1.43
     - 21.4
     - 1.45
   * - ff_n40C_1v95
     - GL to G
     - 99.5 / 126
     - 63.0 / 33.1
     - 26.1
     - a21o_1
     - 87.5 / 142
     - 0.888
     - 30.9
     - 0.844
   * - ff_n40C_1v95
     - PH to G
     - 98.4 / 112
     - 63.3 / 32.0
     - 23.6
     - a21o_1
     - 82.8 / 128
     - 0.872
     - 26.7
     - 0.883
   * - ff_n40C_1v95
     - PH to P
     - 105 / 108
     - 62.7 / 28.9
     - 20.1
     - no comparable arc
     - 
     - 
     - 
     - 
   * - ff_n40C_1v95
     - PL to P
     - 106 / 119
     - 62.6 / 29.4
     - 21.2
     - no comparable arc
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - GH to G
     - 104 / 126
     - 60.5 / 39.0
     - 35.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - GL to G
     - 103 / 116
     - 61.2 / 39.1
     - 29.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - PH to G
     - 104 / 103
     - 61.5 / 38.4
     - 27.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - PH to P
     - 108 / 100
     - 61.5 / 34.8
     - 22.8
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - PL to P
     - 107 / 111
     - 61.3 / 35.3
     - 23.7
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
   * - GH to G
     - 134 / 180
     - 27.7
     - a21o_1
     - 82.2 / 138
     - 1.30
     - 24.2
     - 1.15
   * - GL to G
     - 138 / 157
     - 22.9
     - a21o_1
     - 106 / 157
     - 1.000
     - 38.2
     - 0.600
   * - PH to G
     - 137 / 139
     - 20.7
     - a21o_1
     - 105 / 143
     - 0.972
     - 35.3
     - 0.586
   * - PH to P
     - 146 / 139
     - 17.6
     - no comparable arc
     - 
     - 
     - 
     - 
   * - PL to P
     - 147 / 153
     - 18.6
     - no comparable arc
     - 
     - 
     - 
     - 

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - a21o_1
     - 0.89
     - 1.22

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
     - 0.451
     - a21o_1
     - 0.00590
     - 76.4
     - 0.266
     - 1.69
   * - ss_125C_1v60
     - 9.18
     - a21o_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0180
     - a21o_1
     - 0.000482
     - 37.3
     - 
     - 
   * - ff_n40C_1v95
     - 0.109
     - a21o_1
     - 0.00561
     - 19.5
     - 
     - 
   * - ff_125C_1v95
     - 319
     - a21o_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: GPC_1.svg
   :alt: delay of GL to G against load at tt_025C_1v80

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
   * - GH to G
     - 134
     - 180
     - 25.2%
     - 42.1% (a21o_1)
     - 40.7% (a21o_1)
   * - GL to G
     - 138
     - 157
     - 12.2%
     - 34.6% (a21o_1)
     - 32.2% (a21o_1)
   * - PH to G
     - 137
     - 139
     - 2.0%
     - 29.1% (a21o_1)
     - 27.1% (a21o_1)
   * - PH to P
     - 146
     - 139
     - 4.5%
     - no comparable arc
     - no comparable arc
   * - PL to P
     - 147
     - 153
     - 3.9%
     - no comparable arc
     - no comparable arc

.. list-table:: Misses
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
   * - GH to G
     - 134
     - 180
     - 25.2%
