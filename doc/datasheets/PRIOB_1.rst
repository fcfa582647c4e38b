.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

PRIOB_1
=======

PRIOB_1 is one bit of a priority chain: GRANT to the first request, EN_OUT to the bits after it. Its function is GRANT = REQ&EN_IN, EN_OUT = EN_IN&!REQ.

It is 11 sites wide, 17.5824 um² (signoff lvs), with 7.44 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__and2_1 is 6.2560 um², and PRIOB_1 is 2.81 of it; sky130_fd_sc_hd__and2b_1 is 7.5072 um², and PRIOB_1 is 2.34 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - REQ
     - input
     - 4.09
     - 
   * - EN_IN
     - input
     - 3.97
     - 
   * - GRANT
     - output
     - 
     - REQ&EN_IN
   * - EN_OUT
     - output
     - 
     - EN_IN&!REQ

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
     - EN_IN to GRANT
     - 169 / 158
     - 117 / 50.9
     - 17.7
     - and2_1
     - 146 / 186
     - 0.908
     - 20.4
     - 0.868
   * - tt_025C_1v80
     - REQ to GRANT
     - 169 / 146
     - 117 / 49.8
     - 26.4
     - and2_1
     - 144 / 167
     - 1.01
     - 18.3
     - 1.44
   * - tt_025C_1v80
     - EN_IN to EN_OUT
     - 101 / 115
     - 47.5 / 33.4
     - 20.7
     - and2b_1
     - 142 / 186
     - 0.616
     - 19.3
     - 1.08
   * - tt_025C_1v80
     - REQ to EN_OUT
     - 168 / 201
     - 47.2 / 43.5
     - 26.4
     - and2b_1
     - 221 / 195
     - 0.909
     - 19.0
     - 1.39
   * - ss_125C_1v60
     - EN_IN to GRANT
     - 254 / 221
     - 161 / 84.2
     - 14.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - REQ to GRANT
     - 248 / 205
     - 161 / 82.7
     - 21.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - EN_IN to EN_OUT
     - 140 / 149
     - 61.9 / 51.1
     - 17.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - REQ to EN_OUT
     - 224 / 293
     - 62.3 / 66.0
     - 21.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - EN_IN to GRANT
     - 281 / 251
     - 199 / 71.7
     - 13.8
     - and2_1
     - 270 / 374
     - 0.751
     - 16.3
     - 0.847
   * - ss_n40C_1v60
     - REQ to GRANT
     - 277 / 231
     - 198 / 70.4
     - 20.6
     - and2_1
     - 263 / 326
     - 0.851
     - 14.9
     - 1.38
   * - ss_n40C_1v60
     - EN_IN to EN_OUT
     - 146 / 169
     - 72.8 / 43.0
     - 16.3
     - and2b_1
     - 263 / 381
     - 0.443
     - 15.3
     - 1.06
   * - ss_n40C_1v60
     - REQ to EN_OUT
     - 263 / 323
     - 73.1 / 57.9
     - 20.6
     - and2b_1
     - 432 / 402
     - 0.748
     - 15.4
     - 1.34
   * - ff_n40C_1v95
     - EN_IN to GRANT
     - 121 / 122
     - 89.2 / 36.3
     - 20.2
     - and2_1
     - 96.5 / 131
     - 0.931
     - 22.8
     - 0.884
   * - ff_n40C_1v95
     - REQ to GRANT
     - 121 / 112
     - 89.2 / 35.6
     - 30.3
     - and2_1
     - 94.2 / 118
     - 1.03
     - 20.4
     - 1.49
   * - ff_n40C_1v95
     - EN_IN to EN_OUT
     - 75.3 / 92.6
     - 41.2 / 25.6
     - 23.8
     - and2b_1
     - 93.2 / 131
     - 0.707
     - 21.5
     - 1.10
   * - ff_n40C_1v95
     - REQ to EN_OUT
     - 133 / 140
     - 40.4 / 32.1
     - 30.3
     - and2b_1
     - 153 / 122
     - 0.915
     - 21.2
     - 1.43
   * - ff_125C_1v95
     - EN_IN to GRANT
     - 118 / 114
     - 84.6 / 43.9
     - 22.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - REQ to GRANT
     - 120 / 105
     - 84.6 / 43.4
     - 34.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - EN_IN to EN_OUT
     - 80.5 / 86.4
     - 40.5 / 31.5
     - 28.4
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - REQ to EN_OUT
     - 125 / 145
     - 39.2 / 37.8
     - 34.2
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
   * - EN_IN to GRANT
     - 169 / 158
     - 17.7
     - and2_1
     - 94.5 / 113
     - 1.49
     - 24.0
     - 0.740
   * - REQ to GRANT
     - 169 / 146
     - 26.4
     - and2_1
     - 93.6 / 106
     - 1.59
     - 21.4
     - 1.24
   * - EN_IN to EN_OUT
     - 101 / 115
     - 20.7
     - and2b_1
     - 95.3 / 115
     - 0.996
     - 24.5
     - 0.847
   * - REQ to EN_OUT
     - 168 / 201
     - 26.4
     - and2b_1
     - 154 / 128
     - 1.30
     - 40.9
     - 0.645

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - and2_1
     - 0.95
     - 0.96
   * - and2b_1
     - 0.94
     - 0.98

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
     - 0.643
     - and2_1
     - 0.00267
     - 241
     - 0.138
     - 4.64
   * - tt_025C_1v80
     - 0.643
     - and2b_1
     - 0.00530
     - 121
     - 0.101
     - 6.35
   * - ss_125C_1v60
     - 11.4
     - and2_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_125C_1v60
     - 11.4
     - and2b_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0176
     - and2_1
     - 0.000416
     - 42.3
     - 
     - 
   * - ss_n40C_1v60
     - 0.0176
     - and2b_1
     - 0.000437
     - 40.3
     - 
     - 
   * - ff_n40C_1v95
     - 0.163
     - and2_1
     - 0.00472
     - 34.6
     - 
     - 
   * - ff_n40C_1v95
     - 0.163
     - and2b_1
     - 0.00476
     - 34.2
     - 
     - 
   * - ff_125C_1v95
     - 498
     - and2_1
     - no kit Liberty
     - 
     - 
     - 
   * - ff_125C_1v95
     - 498
     - and2b_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: PRIOB_1.svg
   :alt: delay of EN_IN to EN_OUT against load at tt_025C_1v80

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
   * - EN_IN to GRANT
     - 169
     - 158
     - 6.2%
     - 21.5% (and2_1)
     - 16.6% (and2_1)
   * - REQ to GRANT
     - 169
     - 146
     - 13.5%
     - 13.6% (and2_1)
     - 11.6% (and2_1)
   * - EN_IN to EN_OUT
     - 101
     - 115
     - 12.3%
     - 23.6% (and2b_1)
     - 17.3% (and2b_1)
   * - REQ to EN_OUT
     - 168
     - 201
     - 16.7%
     - 11.7% (and2b_1)
     - 16.8% (and2b_1)

No arc misses the limit.
