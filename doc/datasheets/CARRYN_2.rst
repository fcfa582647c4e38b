.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

CARRYN_2
========

CARRYN_2 is the inverting majority gate at twice CARRYN_1's drive. Its function is CON = !((A&B)|(A&CI)|(B&CI)).

It is 11 sites wide, 17.5824 um² (signoff lvs), with 8.14 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__maj3_2 is 11.2608 um², and CARRYN_2 is 1.56 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 11.5
     - 
   * - B
     - input
     - 10.6
     - 
   * - CI
     - input
     - 5.37
     - 
   * - CON
     - output
     - 
     - !((A&B)|(A&CI)|(B&CI))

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
     - A to CON
     - 142 / 94.4
     - 125 / 59.9
     - 31.5
     - maj3_2
     - 351 / 218
     - 0.405
     - 37.7
     - 0.837
   * - tt_025C_1v80
     - B to CON
     - 150 / 91.1
     - 124 / 59.9
     - 36.2
     - maj3_2
     - 339 / 211
     - 0.442
     - 33.7
     - 1.08
   * - tt_025C_1v80
     - CI to CON
     - 127 / 86.2
     - 134 / 62.8
     - 24.2
     - maj3_2
     - 348 / 227
     - 0.366
     - 38.4
     - 0.630
   * - ss_125C_1v60
     - A to CON
     - 173 / 144
     - 164 / 103
     - 27.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - B to CON
     - 182 / 141
     - 160 / 103
     - 31.1
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to CON
     - 154 / 128
     - 174 / 99.2
     - 20.9
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to CON
     - 237 / 115
     - 199 / 67.4
     - 23.2
     - maj3_2
     - 806 / 384
     - 0.294
     - 27.4
     - 0.846
   * - ss_n40C_1v60
     - B to CON
     - 251 / 115
     - 199 / 67.7
     - 26.1
     - maj3_2
     - 795 / 369
     - 0.316
     - 25.6
     - 1.02
   * - ss_n40C_1v60
     - CI to CON
     - 213 / 106
     - 202 / 69.8
     - 18.3
     - maj3_2
     - 786 / 394
     - 0.271
     - 29.5
     - 0.622
   * - ff_n40C_1v95
     - A to CON
     - 122 / 68.4
     - 105 / 46.1
     - 34.5
     - maj3_2
     - 223 / 138
     - 0.545
     - 39.8
     - 0.868
   * - ff_n40C_1v95
     - B to CON
     - 128 / 65.0
     - 105 / 44.0
     - 39.7
     - maj3_2
     - 197 / 135
     - 0.650
     - 34.1
     - 1.16
   * - ff_n40C_1v95
     - CI to CON
     - 110 / 62.4
     - 113 / 50.2
     - 26.9
     - maj3_2
     - 206 / 135
     - 0.533
     - 34.5
     - 0.780
   * - ff_125C_1v95
     - A to CON
     - 103 / 85.3
     - 107 / 62.0
     - 40.7
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - B to CON
     - 102 / 76.9
     - 102 / 61.9
     - 45.5
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to CON
     - 91.7 / 76.3
     - 113 / 63.0
     - 32.9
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
   * - A to CON
     - 142 / 94.4
     - 31.5
     - maj3_2
     - 245 / 149
     - 0.579
     - 61.3
     - 0.515
   * - B to CON
     - 150 / 91.1
     - 36.2
     - maj3_2
     - 220 / 140
     - 0.680
     - 53.5
     - 0.678
   * - CI to CON
     - 127 / 86.2
     - 24.2
     - maj3_2
     - 232 / 148
     - 0.548
     - 58.8
     - 0.412

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - maj3_2
     - 0.91
     - 1.11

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
     - 0.576
     - maj3_2
     - 0.00318
     - 181
     - 0.0713
     - 8.07
   * - ss_125C_1v60
     - 11.3
     - maj3_2
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.0152
     - maj3_2
     - 0.00132
     - 11.5
     - 
     - 
   * - ff_n40C_1v95
     - 0.143
     - maj3_2
     - 0.0154
     - 9.29
     - 
     - 
   * - ff_125C_1v95
     - 465
     - maj3_2
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: CARRYN_2.svg
   :alt: delay of CI to CON against load at tt_025C_1v80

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
   * - A to CON
     - 142
     - 94.4
     - 33.6%
     - 37.9% (maj3_2)
     - 39.5% (maj3_2)
   * - B to CON
     - 150
     - 91.1
     - 39.2%
     - 37.6% (maj3_2)
     - 36.4% (maj3_2)
   * - CI to CON
     - 127
     - 86.2
     - 32.4%
     - 34.7% (maj3_2)
     - 36.4% (maj3_2)

.. list-table:: Misses
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
   * - A to CON
     - 142
     - 94.4
     - 33.6%
   * - B to CON
     - 150
     - 91.1
     - 39.2%
   * - CI to CON
     - 127
     - 86.2
     - 32.4%
