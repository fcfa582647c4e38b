.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

CARRYN_1
========

CARRYN_1 is an inverting majority gate, the carry of a full adder in one stage. Its function is CON = !((A&B)|(A&CI)|(B&CI)).

It is 8 sites wide, 12.7872 um² (signoff lvs), with 4.70 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__maj3_1 is 10.0096 um², and CARRYN_1 is 1.28 of it.

.. list-table:: Pins at tt_025C_1v80
   :header-rows: 1

   * - Pin
     - Direction
     - Capacitance (fF)
     - Function
   * - A
     - input
     - 5.28
     - 
   * - B
     - input
     - 4.91
     - 
   * - CI
     - input
     - 2.74
     - 
   * - CON
     - output
     - 
     - !((A&B)|(A&CI)|(B&CI))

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
     - A to CON
     - 144 / 94.8
     - 128 / 61.6
     - 16.5
     - maj3_1
     - 377 / 179
     - 0.382
     - 26.8
     - 0.616
   * - tt_025C_1v80
     - B to CON
     - 150 / 91.0
     - 127 / 61.6
     - 18.8
     - maj3_1
     - 357 / 176
     - 0.420
     - 23.4
     - 0.805
   * - tt_025C_1v80
     - CI to CON
     - 129 / 87.0
     - 137 / 63.7
     - 12.7
     - maj3_1
     - 379 / 187
     - 0.340
     - 27.0
     - 0.470
   * - ss_125C_1v60
     - A to CON
     - 175 / 145
     - 168 / 106
     - 14.3
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - B to CON
     - 183 / 141
     - 164 / 106
     - 16.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_125C_1v60
     - CI to CON
     - 155 / 129
     - 178 / 101
     - 10.9
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ss_n40C_1v60
     - A to CON
     - 241 / 115
     - 205 / 69.5
     - 12.1
     - maj3_1
     - 896 / 318
     - 0.269
     - 19.2
     - 0.630
   * - ss_n40C_1v60
     - B to CON
     - 252 / 115
     - 205 / 69.8
     - 13.6
     - maj3_1
     - 901 / 316
     - 0.279
     - 18.0
     - 0.753
   * - ss_n40C_1v60
     - CI to CON
     - 216 / 107
     - 207 / 71.2
     - 9.66
     - maj3_1
     - 911 / 325
     - 0.237
     - 20.9
     - 0.463
   * - ff_n40C_1v95
     - A to CON
     - 123 / 68.8
     - 108 / 47.0
     - 18.0
     - maj3_1
     - 227 / 117
     - 0.541
     - 27.6
     - 0.652
   * - ff_n40C_1v95
     - B to CON
     - 128 / 64.9
     - 107 / 44.9
     - 20.6
     - maj3_1
     - 199 / 115
     - 0.646
     - 22.6
     - 0.914
   * - ff_n40C_1v95
     - CI to CON
     - 111 / 63.1
     - 115 / 50.8
     - 14.1
     - maj3_1
     - 202 / 115
     - 0.547
     - 22.8
     - 0.621
   * - ff_125C_1v95
     - A to CON
     - 104 / 85.8
     - 109 / 63.6
     - 21.2
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - B to CON
     - 102 / 76.8
     - 104 / 63.6
     - 23.6
     - no kit Liberty
     - 
     - 
     - 
     - 
   * - ff_125C_1v95
     - CI to CON
     - 92.8 / 77.1
     - 114 / 63.8
     - 17.1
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
     - 144 / 94.8
     - 16.5
     - maj3_1
     - 197 / 129
     - 0.732
     - 46.8
     - 0.353
   * - B to CON
     - 150 / 91.0
     - 18.8
     - maj3_1
     - 175 / 125
     - 0.859
     - 38.2
     - 0.492
   * - CI to CON
     - 129 / 87.0
     - 12.7
     - maj3_1
     - 188 / 136
     - 0.685
     - 43.0
     - 0.296

The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, extracted from its layout, at tt_025C_1v80, 100 ps and 5 fF (study/kit_energy). The table gives each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by signoff's benches, which simulate the kit's extracted circuits.

.. list-table:: Kit Liberty energy over simulation, a cycle
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - maj3_1
     - 1.00
     - 1.09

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
     - 0.288
     - maj3_1
     - 0.00209
     - 138
     - 0.0628
     - 4.58
   * - ss_125C_1v60
     - 5.66
     - maj3_1
     - no kit Liberty
     - 
     - 
     - 
   * - ss_n40C_1v60
     - 0.00759
     - maj3_1
     - 0.000325
     - 23.4
     - 
     - 
   * - ff_n40C_1v95
     - 0.0715
     - maj3_1
     - 0.00323
     - 22.1
     - 
     - 
   * - ff_125C_1v95
     - 232
     - maj3_1
     - no kit Liberty
     - 
     - 
     - 

The pull-up devices of sky130_fd_sc_hd are pfet_01v8_hvt, while sky130_fd_sc_hs and ubchain use pfet_01v8, so leakage and pull-up speed compare like for like only with sky130_fd_sc_hs. The kit's sky130hs platform holds a Liberty of sky130_fd_sc_hs at tt_025C_1v80 alone, so the other corners have no sky130_fd_sc_hs figure.

.. image:: CARRYN_1.svg
   :alt: delay of CI to CON against load at tt_025C_1v80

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
   * - A to CON
     - 144
     - 94.8
     - 34.2%
     - 52.6% (maj3_1)
     - 34.4% (maj3_1)
   * - B to CON
     - 150
     - 91.0
     - 39.4%
     - 50.7% (maj3_1)
     - 28.3% (maj3_1)
   * - CI to CON
     - 129
     - 87.0
     - 32.5%
     - 50.5% (maj3_1)
     - 27.8% (maj3_1)

.. list-table:: Misses
   :header-rows: 1

   * - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
   * - A to CON
     - 144
     - 94.8
     - 34.2%
   * - B to CON
     - 150
     - 91.0
     - 39.4%
   * - CI to CON
     - 129
     - 87.0
     - 32.5%
