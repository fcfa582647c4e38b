Block inc16_arb8
================

inc16_arb8 is the library's proof: a 16-bit incrementer and an 8-way fixed-priority arbiter built
from ubchain cells only, placed and routed by OpenROAD-flow-scripts on a platform of ubchain's
views. The RTL (block/inc16_arb8/inc16_arb8.v) is structural, in generate loops, and uses every
row cell. The same function, as a behavioural model (block/inc16_arb8/inc16_arb8_model.v), runs
through the same flow on the kit's own platforms, so that the block can be judged against them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A[15:0], INC, CI
     - input
     - operands
   * - S[15:0], COUT
     - output
     - {COUT, S} = A + INC + CI
   * - REQ[7:0], EN
     - input
     - requests and enable
   * - GRANT[7:0]
     - output
     - one-hot on the lowest-numbered asserted request while EN is high, else zero

Structure
---------

Only bit 0 sees three operands: two INCB_1 form S[0], and CARRYN_2 forms the inverted majority
of A[0], INC and CI. Above bit 0 every carry is an AND of A bits and the carry into bit 1. The bits
fall into groups of 4, 4, 4 and 3. The AND of each of the three lower groups' A bits is a NOR2 of
two NAND2, which are CARRYN_1 cells with CI tied low or high; GPC_1 cells with GH tied low give
two ANDs sharing PH, and look the carries into bits 5, 9 and 13 ahead. Inside a group the carry
ripples through the CO outputs of the sum cells.

.. list-table::
   :header-rows: 1

   * - Cells
     - Role
   * - 17 INCB_1
     - S[i] = A[i] ^ c[i] and the ripple c[i+1] = A[i] & c[i]; two form S[0]
   * - 9 CARRYN_1
     - NAND2 and NOR2 of the group ANDs
   * - 3 GPC_1
     - look-ahead ANDs for the carries into bits 5, 9 and 13
   * - CARRYN_2
     - inverted carry into bit 1, driving INV_4 and INV_1
   * - INV_4, INV_1
     - the carry into bit 1, for the look-ahead and for bit 1's sum cell
   * - BUF_2
     - drives COUT from bit 15's CO
   * - 8 PRIOB_1
     - the arbiter, rippling the enable from EN upwards
   * - TIEHL
     - the ties of the NAND2, NOR2 and GPC_1 inputs

The structure and its review are in doc/design_review.rst (Block structure for speed). A floorplan hook (block/inc16_arb8/dont_touch.tcl) sets dont_touch on
every instance, so that the routed block holds exactly the RTL's 42 logic cells, counted in
6_final.odb by tests/test_block.py. The testbench compares the block with the behavioural model
over every A with INC and CI and every request pattern with EN (262,656 vectors), on the model,
the RTL, the mapped netlist and the routed netlist.

Flow
----

``ubchain block inc16_arb8 --out DIR`` writes an OpenROAD-flow-scripts platform into
DIR/platform/ubchain/ from DIR's own views, so that they match its GDS: the LEF and site LEF that
``ubchain build`` wrote into DIR/lef/ and DIR/site/, the Liberty of DIR/lib/ at tt_025C_1v80 and
ss_125C_1v60, and DIR/gds/. The technology LEF is a run-time copy of sky130hs's with the site
added. A cell that DIR lacks is built first, and a cell that DIR/lib/ lacks at either corner, or
whose figures there are older than its layout or netlist, is characterised first. The flow runs
from $FLOW_HOME in DIR/block/inc16_arb8/, which receives 6_final.gds, 6_final.odb, 6_final.v and
6_final.spef.

Against the kit
---------------

``make compare`` runs the behavioural model through $FLOW_HOME on sky130hs and sky130hd, each once
with ABC mapping the adder (ADDER_MAP_FILE empty) and once with the flow's default adder map, and
reports them beside ubchain's routed block. Every run uses the project's SDC, with the platform's
own buf_2 as the driving cell, and no port buffers (DONT_BUFFER_PORTS = 1). The kit platforms'
power grid refuses a core under about 28.8 um a side, so their die is fixed at 50 by 50 um with a
40 by 40 um core; ubchain's block sets its die by a utilisation of 40%. Each run has its own work
folder under build/compare/ and uses every core the process may run on.

Every figure comes from the same OpenSTA script (block/inc16_arb8/report.tcl) on 6_final.v,
6_final.sdc and 6_final.spef, with the tt_025C_1v80 Liberty of the run's cells. Logic cells are
those with an output pin, so taps, fillers, decaps and diodes are left out. The worst path is the
data arrival time less the 0.3 ns input delay. Power is report_power with every input at an
activity of 0.1 a period of the 3 ns virtual clock. The sky130hs runs' power comes from the
internal energies of the sky130_fd_sc_hs Liberty, which for the nine cells that study/kit_energy
simulated are 0.96 to 2.66 times the energy a cycle of the kit's own extracted cells (0.65 to 1.00
for sky130_fd_sc_hd), so a power ratio to sky130hs is only as true as that Liberty. ``ubchain
compare`` prints this under its table.

.. list-table:: ``make compare`` on 2026-12-20, 6 cores of an 8-core machine; the ubchain row from ``ubchain compare --runs sky130hs-abc sky130hd-abc`` in ``make test`` after INCB_1's redraw, on 2026-12-21, whose ABC rows were unchanged
   :header-rows: 1

   * - Run
     - Logic cells
     - Cell area (um²)
     - Worst path (ns)
     - Path
     - Power (uW)
   * - ubchain
     - 42
     - 618.6
     - 1.122
     - A[3] to S[12]
     - 53.3
   * - sky130hs, ABC
     - 50
     - 521.1
     - 0.744
     - CI to S[12]
     - 56.3
   * - sky130hd, ABC
     - 51
     - 390.4
     - 0.955
     - INC to S[15]
     - 32.6
   * - sky130hs, adder map
     - 28
     - 414.0
     - 1.923
     - CI to S[15]
     - 57.4
   * - sky130hd, adder map
     - 28
     - 505.5
     - 2.841
     - A[0] to S[15]
     - 33.9

.. list-table:: ubchain's routed block at the other corners (OpenSTA, same netlist and SPEF)
   :header-rows: 1

   * - Corner
     - Worst path (ns)
     - Path
   * - ss_125C_1v60
     - 1.689
     - A[3] to S[12]
   * - ss_n40C_1v60
     - 1.898
     - A[3] to S[12]
   * - ff_n40C_1v95
     - 0.826
     - A[3] to S[12]
   * - ff_125C_1v95
     - 0.835
     - A[3] to S[12]

The kit's platforms ship Liberty at full voltage for tt_025C_1v80 alone, so the runs are compared
there. ``make test`` runs the two ABC runs beside ubchain's block on every landing and prints the
same table.

Targets
-------

.. list-table::
   :header-rows: 1

   * - Target, against sky130hs with ABC in the same run
     - Bound
     - Measured
   * - worst path at tt_025C_1v80
     - at most 1.0
     - 1.508, missed
   * - logic cell area
     - at most 1.15
     - 1.187, missed
   * - power at the stated activity
     - reported
     - 0.947

``ubchain compare`` fails when a missed target is not in signoff/pending, or when a met one still
is. Both misses stand there with their measured reasons. The worst path is set by the cells:
it runs through two tied CARRYN_1, two GPC_1 ANDs, three INCB_1 CO ripple steps and INCB_1's sum,
and every cell on it but the CARRYN_1 and the sum, whose aoi21 switches in one stage while A is
high, has two stages. Single-stage NAND2 and NOR2 prefix cells and a faster XOR, which the next
release adds, are the way to a faster block.
