ubchain library
===============

ubchain is a library of arithmetic standard cells for SKY130, drawn on the row of the kit's
high-speed library. Its cells carry the carry, increment and priority paths of datapaths. Every
device is a ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` at L = 0.15 um and
W of at least 0.42 um, sized per cell for speed and stated in the cell's CDL.

Row template
------------

Every dimension of a cell is read from rules/sky130_cells.csv (kit rules, from SKY130 Design
Rules, Periphery Rules) or rules/ubchain_template.csv (the template below).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ubchain_site, 0.48 by 3.33 um, CLASS CORE, SYMMETRY Y
   * - Rails
     - met1 VGND at y = 0 and VPWR at y = 3.33, 0.48 um wide and centred on the edge, over li1
       0.17 um wide, joined by one mcon per site
   * - met1 tracks
     - pitch 0.37 um from y = 0.185; the first and last lie under the rails, so 7 are free
   * - li1 pin tracks
     - x = 0.24 + 0.48 k
   * - N-well
     - from y = 1.665 to 0.19 um past the upper edge and both sides
   * - Implants
     - nsdm from 0.19 um below the lower edge to y = 1.665, psdm from there to 0.19 um past
       the upper edge, both across the whole cell
   * - Diffusion
     - n from y = 0.33 upwards, at most 0.865 um wide; p from y = 3.00 downwards, at most
       1.155 um wide
   * - Gate band
     - a poly contact has its licon at y = 1.385 to 1.555, under an upright li1 strip from
       y = 1.21 to 1.75 that covers the met1 tracks at 1.295 and 1.665; npc spans the cell from
       y = 1.285 to 1.655
   * - Low pad
     - a poly contact with its licon on the low row (y = 1.21 to 1.38) under li1 of that row
       alone, with its npc reaching down to y = 1.11; it needs every n diffusion of the cell at
       most 0.69 um wide and stays 0.32 um from the cell's sides
   * - Channels
     - li1 rows on the met1 tracks at y = 0.925 (over the n diffusion) and y = 2.035 (over the
       p diffusion) join the contacts of a net along the row
   * - Outer tracks
     - met1 on the tracks at y = 0.555 and 2.775, over li1 that holds rail-side licons clear of
       the rail and of the channel row

The licon height keeps licon.9 (0.11 um) from the psdm above the implant edge, and the n
diffusion limit keeps licon.14 and npc.4 from the band. A net that joins an n contact to a p
contact crosses the band as an upright li1 strip at a cell edge, in the gap between two
diffusion islands, or at a rail contact, whose li1 stops short of the channel row. Where two gates
of one input stand side by side, a poly bridge in the band joins them. Two gates of one input
further apart join along the band's high row over the low pads of the gates between them, and a
node that both channel rows must leave free joins on an outer met1 track. Internal met1 keeps off
the band's two tracks, so that a full pad offers the router both of them. The exceptions are
PRIOB_1's request_bar, which drops from an outer track onto its own pad, and INCB_1's A, whose
three pads join on the low band track because A's gates alternate with CI's; neither leaves a pin
with fewer than two tracks.

Logic cells have no taps. TAP ties the n-well to VPWR and the substrate to VGND, and its ntap and
ptap sit in implant islands 0.48 by 1.095 um, so that the hole each island leaves in the other
implant (0.5256 um²) is twice the 0.265 um² of n/psd.11.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Structure
   * - INV_1
     - Y = !A
     - 3
     - inverter, n 0.69, p 1.12
   * - CARRYN_1
     - CON = !(A&B | A&CI | B&CI)
     - 8
     - one mirror stage, CI next to CON, n 0.69, p 1.12; A joins along the high row over B's low
       pad, and the share nodes join on the outer met1 tracks
   * - INCB_1
     - S = A ^ CI, CO = A & CI
     - 10
     - nand2 and inverter for CO (CI on top of the n stack), and S as an aoi21 of A, CI and
       nor(A, CI), so that the CO pin drives nothing inside the cell and its load never reaches S;
       CI's gates join by a poly bridge and the high row, A's on met1
   * - PRIOB_1
     - GRANT = REQ & EN_IN, EN_OUT = EN_IN & !REQ
     - 11
     - nand2 on EN_IN (on top of the n stack) and the inverted REQ, then an inverter (n 0.65,
       p 1.15), for EN_OUT; a minimum nand2 with EN_IN at the foot of its stack, and a minimum
       inverter, for GRANT; request_bar joins on the outer met1 tracks
   * - GPC_1
     - G = GH | PH&GL, P = PH&PL
     - 10
     - aoi21 and inverter for G (GH's pull-up next to VPWR), minimum nand2 and an inverter of
       0.64 um for P
   * - TIEHL
     - HI = 1, LO = 0
     - 3
     - each device gated by the other's output
   * - BUF_2
     - X = A
     - 5
     - inverter driving two inverter fingers, n 0.69, p 1.06; A is contacted beyond the
       diffusion, so the inner node crosses at a rail contact and needs no met1
   * - TAP
     - ties the wells; ports VPWR and VGND only
     - 1
     - no device
   * - FILL_1
     - filler with its wells labelled
     - 1
     - no device
   * - CARRYN_2
     - CON = !(A&B | A&CI | B&CI)
     - 11
     - two CARRYN_1 mirror stages in parallel on one island (n 0.69, p 1.12) with one share node,
       so the two CI gates stand together between the CON contacts under one bridge; A's halves
       join on met1 on the p channel's track, B's on the n channel's
   * - INV_4
     - Y = !A
     - 5
     - four fingers of INV_1's devices (n 0.69, p 1.12) with every contact on a pin track, one
       poly bridge over the four gates

Every logic cell has the supply ports VPWR, VGND, VPB and VNB. Signal pins are li1 shapes, each
with an access point where a li1 pin track crosses a free met1 track. Device sizes and the reason
for unusual ones are given in each cell's CDL.

Besides the delay of its chain bench, each carry, increment and priority cell must beat the
comparable extracted kit cell in supply energy per cycle at the same load and input ramp, and
INCB_1, PRIOB_1 and GPC_1 must also beat the kit on the delays that the chains do not time (CI to
S, EN_IN to GRANT, REQ to EN_OUT, G and P), at every corner. These rows are the project's own, in
signoff/ubchain.toml.

Results
-------

Figures from ``signoff run signoff/ubchain.toml -D out=build`` in ``make test`` on a build by
``make views`` (report in build/signoff/ubchain/report.json), run on 2026-12-21 on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um²)
     - Goal (um²)
     - Wiring (fF)
   * - INV_1
     - 3
     - 4.7952
     - 4.7952
     - 1.50
   * - CARRYN_1
     - 8
     - 12.7872
     - 12.7872
     - 4.70
   * - INCB_1
     - 10
     - 15.9840
     - 15.984
     - 7.24
   * - PRIOB_1
     - 11
     - 17.5824
     -
     - 7.44
   * - GPC_1
     - 10
     - 15.9840
     -
     - 6.40
   * - CARRYN_2
     - 11
     - 17.5824
     -
     - 8.14
   * - INV_4
     - 5
     - 7.9920
     -
     - 2.66
   * - TIEHL
     - 3
     - 4.7952
     -
     - 1.77
   * - BUF_2
     - 5
     - 7.9920
     -
     - 2.74
   * - TAP
     - 1
     - 1.5984
     -
     - 0.37
   * - FILL_1
     - 1
     - 1.5984
     -
     - 0.45

.. list-table:: Chain benches, slower edge in ps, against the locked limit
   :header-rows: 1

   * - Corner
     - carry8
     - limit
     - inc8
     - limit
     - prio8
     - limit
   * - tt_025C_1v80
     - 870.6
     - 1279
     - 854.2
     - 1002
     - 782.0
     - 820
   * - ss_125C_1v60
     - 1280.6
     - 2207
     - 1245.6
     - 1639
     - 1143.5
     - 1344
   * - ss_n40C_1v60
     - 1384.2
     - 2526
     - 1343.1
     - 1794
     - 1201.4
     - 1455
   * - ff_n40C_1v95
     - 647.9
     - 845
     - 649.5
     - 695
     - 595.8 (missed)
     - 567
   * - ff_125C_1v95
     - 676.2
     - 870
     - 672.8
     - 713
     - 623.8 (missed)
     - 583

.. list-table:: Comparison with the kit's cells, worst corner, ours over the kit's
   :header-rows: 1

   * - Row
     - Figure
     - Worst ratio
   * - carry_energy
     - CARRYN_1 against maj3_1, energy a CI cycle
     - 0.693
   * - inc_sum
     - INCB_1 CI to S against ha_1 B to SUM
     - 0.782
   * - inc_energy
     - INCB_1 against ha_1, energy a CI cycle
     - 0.805
   * - prio_grant
     - PRIOB_1 EN_IN to GRANT against and2_1
     - 0.906
   * - prio_request
     - PRIOB_1 REQ to EN_OUT against and2b_1
     - 0.847
   * - prio_energy
     - PRIOB_1 against and2b_1, energy an EN_IN cycle
     - 1.074 (missed)
   * - gpc_generate
     - GPC_1 to G against a21o_1
     - 0.848
   * - gpc_propagate
     - GPC_1 to P against and2_1
     - 0.804
   * - gpc_energy
     - GPC_1 against a21o_1 and and2_1, energy a PH cycle
     - 0.899
   * - carry2_delay
     - CARRYN_2 CI to CON against maj3_2 C to X, 20 fF
     - 0.575
   * - carry2_energy
     - CARRYN_2 against maj3_2, energy a CI cycle, 20 fF
     - 0.856
   * - inv4_delay
     - INV_4 against inv_4, 20 fF
     - 0.750
   * - inv4_energy
     - INV_4 against inv_4, energy an A cycle, 20 fF
     - 1.109 (missed at ff_125C_1v95 only)

Every comparison bench drives 5 fF on each output (20 fF for CARRYN_2 and INV_4) from a 100 ps
ramp and holds the other inputs at the states named in its deck under benches/. INV_4 leaks through
its standard-threshold pfets where the kit's inv_4 uses hvt ones, which decides inv4_energy at
ff_125C_1v95.

The row inc_sum_load holds INCB_1's S to its own tables while CO carries another load. A command
bench (benches/inc_sum_load.py) drives CI and A, each with the other input high, through a 100 ps
ramp, with S at 1 fF and CO at 5 fF, S at 5 fF and CO at 20 fF, and S at 1 and 5 fF with CO open.
Every delay and slew of S must lie within 5% or 2 ps of the Liberty's entry for that side state at
the load on S. Its figure is the worst distance in units of that tolerance, at most 1, and in the run
above it is 0.27 at ff_125C_1v95.

.. list-table:: The second drives against the kit's high-speed cells
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Kit cell
     - Kit area (um²)
     - Ratio
   * - CARRYN_2
     - 17.5824
     - sky130_fd_sc_hs__maj3_2
     - 15.984
     - 1.10
   * - INV_4
     - 7.992
     - sky130_fd_sc_hs__inv_4
     - 7.992
     - 1.00

CARRYN_2 holds twenty devices in one stage where maj3_2 holds two stages. Its two halves share one
share node, so that its two CI gates stand side by side under one poly bridge. At tt_025C_1v80, CI to
CON of CARRYN_2 at 20 fF and INV_4 at 20 fF lie within 10% of CARRYN_1 at 10 fF and INV_1 at
5 fF (tests/test_drive.py). TAP and FILL_1 draw 0 pA from VPWR at every
corner. The missed rows stand in signoff/pending with their reasons.

Characterisation
----------------

``ubchain char DIR --corner tt_025C --corner ss_125C`` characterises every cell that DIR holds on
the netlist that ``signoff extract`` writes (DIR/extracted/NAME.spice, extracted first where it is
missing or older than the layout), with the kit's combined models at the corner. One ngspice
session runs each cell at each corner. It loads the models once and steps the input ramp and the
load with ``alter`` between transients, never with ``reset``. Sessions run in a pool of at most
``nproc`` workers, each in DIR/char/CORNER/NAME/ with one thread, and each prints its model-load
time, its transient count and its time a transient.

Every ngspice run of the project, the tests' decks included, sets ``num_threads=1`` in its init
file as well as OMP_NUM_THREADS=1. ngspice otherwise starts two OpenMP threads whatever
OMP_NUM_THREADS says, and their busy waiting stalls every run once more runs than cores share the
machine: the two decks of tests/test_benches.py's carry energy test, run together on two cores
(taskset -c 6,7), took 121 s with the default and 13.6 s with ``num_threads=1``.

.. list-table::
   :header-rows: 1

   * - Item
     - Method
   * - Thresholds
     - delay at 50% of the supply on input and output; slew from 20% to 80%, unscaled
   * - Input
     - a straight full-swing ramp whose 20% to 80% time is the table's slew
   * - Tables
     - slews 0.01, 0.02, 0.05, 0.1, 0.2, 0.5 and 1 ns by loads 0.0005 to 0.05 pF a unit of
       drive (doubled for BUF_2 and CARRYN_2, four times for INV_4); both output edges from one transient, the second edge after the longest energy
       window of the first; the other output of INCB_1, PRIOB_1 and GPC_1 carries the same load
       as the output whose table is taken
   * - Side states
     - every state of the other inputs of the output's function under which the input
       toggles the output; one timing group with ``when`` for each, and a default group that
       holds the slowest state entry by entry
   * - Pin capacitance
     - charge over swing on the input, each edge, at slew 0.05 ns and the lightest load
   * - Energy
     - supply charge over the window times the supply, less the static power of the edge's
       final input state (from its operating point) over the window and half the load's CV² on
       each output edge, rising or falling, as the kit's tables state it; two outputs that switch
       together share it evenly
   * - Energy window
     - ends at the first point of a 2 ns grid, after the ramp and the settling estimate, at
       which the supply current is within 1 nA for each unit of drive plus 2% of the final
       state's static current and every output is within 2% of its rail; it may grow by 100
       steps, and a window that does not close is an error. The bound grows with the drive
       because a cell's stack nodes, and their slow tails, grow with its fingers. Internal nodes are not waited for: grant_stack in PRIOB_1, left
       between two off devices, drifts for microseconds.
   * - Leakage
     - operating point in every input state, and their mean

The energy tables follow the kit's convention, so that one edge can be set beside the kit's
table: the load's CV²/2 is taken off the rising and the falling entry alike. A cycle's two entries
together are then the supply energy less static power and CV², which is what signoff's arcs check
compares, and a tool that adds CV²/2 for each toggle counts the load once.

Each corner's Liberty is written to DIR/lib/ubchain__CORNER.lib and copied to lib/ by ``make``.
Each session leaves its figures in DIR/char/CORNER/NAME/result.json, and the Liberty holds every
cell of DIR whose figures are current: newer than the cell's netlist and layout, and taken on the
same slews and loads. A run over some cells therefore keeps the cells characterised before it, and
a file that still lacks a library cell names it in its second line.
The Verilog models (cells/NAME/NAME.v) are always written from tt_025C_1v80: their specify
delays are the default tables' entries at slew 0.1 ns and load 0.005 pF a unit of drive (0.01 pF
for BUF_2 and CARRYN_2, 0.02 pF for INV_4). A
run without tt_025C writes no Verilog.

``make corners`` characterises ss_n40C_1v60, ff_n40C_1v95 and ff_125C_1v95 the same way with
``--no-verilog``, and ``make test`` runs both stages, so that signoff's logic, liberty and arcs
checks judge every cell at all five corners. The times below were taken while another job held two
of the machine's eight cores. In the CI run of 2026-12-21 on a clean clone of 5d13903 (``.ci/run``
on 2 cores, taskset -c 0,1) the two stages took 263 s and 354 s.

.. list-table:: ``make views`` on 6 workers, 2026-12-20: the char stage (first two corners) in 76 s and the corners stage in 109 s
   :header-rows: 1

   * - Corner
     - Transients
     - Session time (s)
     - Model load (s a session)
     - Time a transient (s)
     - Projected on 2 workers (s)
   * - tt_025C_1v80
     - 1421
     - 199
     - 7.7
     - 0.092
     - 103
   * - ss_125C_1v60
     - 1421
     - 198
     - 7.9
     - 0.090
     - 99
   * - ss_n40C_1v60
     - 1421
     - 194
     - 7.8
     - 0.088
     - 98
   * - ff_n40C_1v95
     - 1421
     - 197
     - 7.8
     - 0.089
     - 99
   * - ff_125C_1v95
     - 1421
     - 197
     - 7.8
     - 0.089
     - 100

Functional margin report
------------------------

``ubchain margins DIR`` simulates every logic cell that DIR holds on its extracted netlist at
ss_n40C_1v60 and ss_125C_1v60. Each cell is held at every input vector (operating point), and each
input is switched from every vector with a 100 ps full-swing ramp, from the operating point of the
first vector, with 5 fF a unit of drive on each output. The outputs are printed on a 1 ps grid for
4 ns after the input's 50% crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Settling time
     - from the input's 50% crossing until every output is last within 10% of VDD of the rail
       that the function gives it, the longest over every transition
   * - Distance
     - the largest distance of an output from its rail, at rest in every vector and at the end of
       every transition's window
   * - Worst corner
     - the corner with the longer settling time; times less than 1 ps apart go to the larger
       distance, and distances within 1 nV of each other name both corners
   * - Functional failure
     - an output that ends a window, or rests, outside its band: at the wrong rail, or not settled

A functional failure fails the command, and so does a simulation that fails to run (a non-zero
status, an error line, or a missing or garbled table), which the report names as such rather than
as a functional failure. The report is written to DIR/margins/report.txt, and
``make test`` runs it on build/ and prints it.

.. list-table:: ``ubchain margins build`` in ``make test``, 2026-12-21, 8 workers (75 s)
   :header-rows: 1

   * - Cell
     - Settling at ss_n40C_1v60 (ps)
     - Settling at ss_125C_1v60 (ps)
     - Slowest transition
     - Largest distance (uV, ss_n40C / ss_125C)
     - Worst corner
   * - INV_1
     - 155.7
     - 126.0
     - A 1->0
     - 0.003 / 12.019
     - ss_n40C_1v60
   * - CARRYN_1
     - 400.6
     - 335.4
     - A 1->0 with B=1 CI=0
     - 136.000 / 284.724
     - ss_n40C_1v60
   * - INCB_1
     - 660.1
     - 546.1
     - CI 0->1 with A=0
     - 83.000 / 111.000
     - ss_n40C_1v60
   * - PRIOB_1
     - 437.3
     - 392.0
     - EN_IN 0->1 with REQ=1
     - 0.034 / 13.202
     - ss_n40C_1v60
   * - GPC_1
     - 343.8
     - 310.8
     - PL 0->1 with GH=0 PH=1 GL=1
     - 0.023 / 6.654
     - ss_n40C_1v60
   * - CARRYN_2
     - 395.1
     - 329.8
     - B 1->0 with A=0 CI=1
     - 129.000 / 267.319
     - ss_n40C_1v60
   * - INV_4
     - 148.5
     - 120.1
     - A 1->0
     - 0.003 / 11.997
     - ss_n40C_1v60
   * - TIEHL
     - 0.0
     - 0.0
     - no input
     - 0.000 / 0.000
     - ss_n40C_1v60 and ss_125C_1v60
   * - BUF_2
     - 198.7
     - 183.3
     - A 0->1
     - 0.003 / 11.891
     - ss_n40C_1v60

In that run every cell with an input settles slowest at ss_n40C_1v60, as the kit's hd chains do,
and every settled distance is under 0.3 mV; the largest are in the mirror carries, whose outputs still creep towards
the rail at the end of the window after A or B moves. TIEHL has no input, so only its distances
rank it, and they are equal at both corners.

Block inc16_arb8
----------------

inc16_arb8 proves that the cells abut and route: a 16-bit incrementer and an 8-way fixed-priority
arbiter of ubchain cells, with a group look-ahead for the incrementer's carries. Its structure,
its results and its comparison with the same function on the kit's own platforms are in
doc/block.rst.

``ubchain block inc16_arb8`` writes an OpenROAD-flow-scripts platform into build/platform/ubchain/
and runs the flow from $FLOW_HOME on it. The platform's technology LEF is a copy, made at run time,
of the high-speed one with the nwell and pwell layers and ubchain_site added. Its cells are
ubchain's LEF, the tt_025C_1v80 Liberty and the GDS; TAP is the tap cell (14 um apart), FILL_1 the
filler, TIEHL the tie cell and BUF_2 the buffer. The Tcl of the platform is in block/platform/. A
floorplan hook connects the supplies and sets dont_touch on every instance, so that the repair
steps neither resize nor remove a cell of the RTL. The block has no register, so its SDC times
inputs to outputs against a virtual clock of 3 ns with 0.3 ns input and output delays, and the
flow adds no port buffers.

signoff's routed check reads build/block/inc16_arb8/6_final.odb and 6_final.gds: the block must
use every row cell as drawn, and its GDS must be clean in KLayout's and Magic's DRC and match in
LVS.

Views and checks
----------------

.. list-table::
   :header-rows: 1

   * - View
     - Source
     - Judged by signoff
   * - CDL
     - cells/NAME/NAME.cdl, written by hand
     - lvs
   * - GDS
     - cells/NAME/NAME.py, by ``ubchain build``; never committed
     - drc, abutment, lvs, pex, original
   * - LEF
     - written from the GDS by ``ubchain build``; committed as cells/NAME/NAME.lef and
       lef/ubchain_site.lef
     - lef, rebuilt
   * - Liberty
     - ``ubchain char`` on the extracted netlists; committed as lib/ubchain__CORNER.lib
     - liberty, arcs, rebuilt
   * - Verilog
     - ``ubchain char`` from the tt_025C_1v80 Liberty; committed as cells/NAME/NAME.v
     - logic, liberty, rebuilt

Own rule deck
-------------

ubchain/own_rules.py checks with klayout.db the rules below, which the kit's KLayout deck does not
check, or checks only on one cell, and which no kit deck measures as areas or holes of the merged
layers. Every figure comes from rules/sky130_cells.csv, and a rule missing from that table stops
the deck. ``ubchain check DIR`` runs it first on the cells of DIR/gds and on the row arrangements
built from them, and on a routed block's GDS with ``--block``. ``make own-rules`` runs it on
build/ and the routed inc16_arb8, and prints the report, and ``make test`` runs it after the
block's flow.

.. list-table::
   :header-rows: 1

   * - Rule
     - Measured
   * - ct.4, licon.18
     - mcon inside li1, poly licon inside npc
   * - li.5.-, m1.15
     - licon by li1 and mcon by met1: at every corner of the cut, one of the two sides enclosed
       by the rule's figure
   * - li.6.-, hvtp.5, n/psd.10a, n/psd.10b
     - area of each merged li1, hvtp, nsdm and psdm shape
   * - hvtp.6, n/psd.11
     - area of each hole in the merged hvtp, and in the merged nsdm and psdm
   * - npc.2
     - spacing of merged npc
   * - npc.4, licon.9, difftap.11
     - npc to gate, poly licon to psdm and p tap to nwell; an overlap fails
   * - difftap.10, hvtp.3
     - n tap enclosed by nwell, pfet gate enclosed by the hvtp over it
   * - licon.16
     - a licon in every tap, and in every diffusion piece beside one gate only (a piece between
       two gates is a series node)
   * - poly.11
     - every gate (poly over diffusion) a rectangle

Each rule gives one line for each layout: PASS with the count of shapes measured (and the least
area for area and hole rules), FAIL with the worst figure, its location in um and the count of
violations, or "nothing drawn" with the count of shapes seen when the subject layer is absent. A
layer that the rule measures against and that is absent fails. On a single cell or an
arrangement, an area is measured only for a shape that stays inside the outline of the prBndry
shapes, since a shape that reaches the outline continues in the neighbour; such a rule reads
"not measured" where every shape reaches it. The routed block is measured whole. Neither
"nothing drawn" nor "not measured" is a pass. The summary names every rule that has nothing
drawn on any layout and every rule that no layout measured, and a rule that was checked against no
layout at all fails the command. The report goes to DIR/own_rules/report.txt, and a FAIL on any layout fails
the command.

The arrangements hold three rows that share rails: an upright middle row between two flipped
rows. For every ordered pair X, Y of the row cells (the logic cells and FILL_1):

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Middle row
     - Rows above and below
   * - X TAP Y
     - X, TAP, Y abutted
     - X, Y above, shifted one site right, so that X's last site is over TAP; X, Y below, so that
       Y's first site is under TAP
   * - X Y
     - X, Y abutted
     - Y, X
   * - either, mirrored
     - the whole arrangement mirrored about a vertical line
     -

With ten row cells that makes 400 arrangements. A TAP's implant islands span its width, so a
hole closes only when neighbours abut on both sides, and a TAP is never placed over or under a
TAP. The faults psdm_hole (TAP's nsdm island 0.549 um high, a 0.2635 um² hole) and tap_licon
(TAP's n tap without its licons) are caught by this deck on n/psd.11 and licon.16.

.. list-table:: ``make own-rules`` after ``make views``, 2026-12-20, one process (21.4 s)
   :header-rows: 1

   * - Layouts
     - Result
   * - 11 cells, 400 arrangements, inc16_arb8 routed (412)
     - no violation; hvtp.3, hvtp.5 and hvtp.6 have nothing drawn, since the library draws no hvtp
   * - n/psd.11 in every X TAP Y arrangement and in the routed block
     - least hole 0.5256 um², the TAP's island 0.48 by 1.095 um, against 0.265 um²
   * - li.6.- in CARRYN_1, PRIOB_1, CARRYN_2 and every layout holding one of them
     - least li1 area 0.0561 um², a contact pad drawn at exactly the rule's figure

Datasheets
----------

Each cell has a page beside the comparable cell of sky130_fd_sc_hd, and each cell with a timing
arc a plot of delay against load at tt_025C_1v80 beside the kit's hd and hs cells:

.. list-table::
   :header-rows: 1

   * - Page
     - Kit cell
     - Plot
   * - `INV_1 <datasheets/INV_1.rst>`_
     - inv_1
     - A to Y
   * - `CARRYN_1 <datasheets/CARRYN_1.rst>`_
     - maj3_1
     - CI to CON
   * - `INCB_1 <datasheets/INCB_1.rst>`_
     - ha_1
     - CI to CO
   * - `PRIOB_1 <datasheets/PRIOB_1.rst>`_
     - and2_1 (GRANT), and2b_1 (EN_OUT)
     - EN_IN to EN_OUT
   * - `GPC_1 <datasheets/GPC_1.rst>`_
     - a21o_1 (G; P has no kit arc)
     - GL to G
   * - `CARRYN_2 <datasheets/CARRYN_2.rst>`_
     - maj3_2
     - CI to CON
   * - `INV_4 <datasheets/INV_4.rst>`_
     - inv_4
     - A to Y
   * - `TIEHL <datasheets/TIEHL.rst>`_
     - conb_1
     -
   * - `BUF_2 <datasheets/BUF_2.rst>`_
     - buf_2
     - A to X
   * - `TAP <datasheets/TAP.rst>`_
     - tapvpwrvgnd_1, which has no Liberty entry
     -
   * - `FILL_1 <datasheets/FILL_1.rst>`_
     - fill_1, which has no Liberty entry
     -

``ubchain datasheet DIR`` reads the Liberty of all five corners in DIR/lib with the liberty-parser
package, the area (lvs) and extracted wiring (pex) of a ``signoff run --only lvs,pex`` on DIR's
cells, the tap and fill benches of ``signoff sim`` for TAP and FILL_1, and the kit's Liberty of sky130_fd_sc_hd at the corners it ships (tt_025C_1v80,
ss_n40C_1v60 and ff_n40C_1v95) and of sky130_fd_sc_hs at tt_025C_1v80. Every figure is read at the
middle point of the cell's tables, 100 ps input slew and 5 fF a unit of drive (10 fF for BUF_2
and CARRYN_2, 20 fF for INV_4), and the kit's tables are interpolated to that point as a timer
reads them. A kit delay is that of the same input edge, a delay ratio
compares the slower edges of ubchain and the kit, and energy is the internal energy of a rising and
a falling output together. Where an arc has no when-less table, the worst of its state tables is
taken. Before any run it checks that DIR/lib holds every cell at every corner, and names the cells,
corners and the command that writes them where it does not. The pages go to DIR/datasheets unless
``--out`` says otherwise, and doc/datasheets is written only from a folder of the whole library.

The kit's Liberty energies are not all reproduced by simulation. study/kit_energy extracts nine kit
cells of each library from the kit's layout and simulates them at tt_025C_1v80, 100 ps and 5 fF,
as the characteriser drives ubchain's cells. Its figures (``study/kit_energy/run.sh``) give the
Liberty's internal energy a cycle over the simulated one:

.. list-table::
   :header-rows: 1

   * - Kit cell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - inv_1, inv_4
     - 0.91, 0.95
     - 2.05, 1.97
   * - maj3_1, maj3_2
     - 1.00, 0.91
     - 1.09, 1.11
   * - ha_1
     - 0.65
     - 2.66
   * - and2_1, and2b_1
     - 0.95, 0.94
     - 0.96, 0.98
   * - a21o_1, buf_2
     - 0.89, 0.92
     - 1.22, 0.97

So an energy ratio against sky130_fd_sc_hs inv_1, inv_4, ha_1 or a21o_1, and against
sky130_fd_sc_hd ha_1, reads low by that factor. Each page prints the study's figures of its kit
cells under the sky130_fd_sc_hs table, and energy is judged only by signoff's benches, which
simulate the kit's extracted circuits. Each page also prints the spread of the comparable hd and
hs kit arcs beside every arc's own, read at the same point.

The pages end with the misses against the spread limit: at tt_025C_1v80, the rise and fall
delays of an arc must not differ by more than 25% of the larger. Every cell with a miss stands in
signoff/pending as brief:spread:CELL, and the command fails on a miss that is not listed or on a
listed cell without one. The misses of ``make views`` on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Rise (ps)
     - Fall (ps)
     - Spread
   * - CARRYN_1
     - A, B and CI to CON
     - 144, 150, 129
     - 94.8, 91.0, 87.0
     - 34.2%, 39.4%, 32.5%
   * - CARRYN_2
     - A, B and CI to CON
     - 142, 150, 127
     - 94.4, 91.1, 86.2
     - 33.6%, 39.2%, 32.4%
   * - GPC_1
     - GH to G
     - 134
     - 180
     - 25.2%
   * - INV_4
     - A to Y
     - 72.6
     - 54.3
     - 25.2%

``make views`` writes the pages and plots into doc/datasheets/, and ``make test`` writes them into
build/datasheets/, where signoff's rebuilt check compares them with the committed ones.

Pin access and antenna views
----------------------------

``ubchain pins`` reads every cell's committed LEF, which is what the router sees, and the
platform's vias L1M1_PR and M1M2_PR from the high-speed technology LEF. An access point is a
crossing of a li1 pin track (x = 0.24 + 0.48 k) and a free met1 track where L1M1_PR's li1 lies
inside the pin and its met1 pad keeps m1.2 from every other met1 of the cell, and from which the
route leaves: up through M1M2_PR at the same point with m1.2 kept, or along the track at the
width of m1.1, with m1.2 kept, to a pin track where M1M2_PR fits or to a side of the cell. Every
signal pin needs access points on two different met1 tracks. A pin is a signal pin unless its USE
is POWER or GROUND, so a pin without USE is judged as LEF defaults it, and a USE that LEF does not
define is an error. A cell that fails stands in
signoff/pending as brief:pins:CELL, and the command fails on a failing cell that is not listed or
on a listed cell that passes. ``make test`` runs it on every cell.

``ubchain pins`` on the committed LEF finds every signal pin of every cell on two tracks or
more. The cells that failed before were redrawn without internal met1 bars on the band's two
tracks, which had blocked them: a bar over a pad takes its track, and a bar on the next track
leaves 0.125 um beside an M1M2_PR pad, under m1.2.

.. list-table:: Access points of the redrawn cells' inputs (x, y in um), as ``python3 -m ubchain pins`` prints them from the committed LEF
   :header-rows: 1

   * - Cell
     - Pin
     - Tracks
   * - CARRYN_1
     - B
     - (1.68, 0.925), (1.68, 1.295)
   * - CARRYN_2
     - A, B
     - A on 1.295, 1.665 and 2.035; B (1.20, 0.925), (1.20, 1.295)
   * - INCB_1
     - A, CI
     - A (4.56, 1.295), (4.56, 1.665); CI on 1.665 and 2.035
   * - TIEHL
     - HI, LO
     - HI (1.20, 1.295), (0.72, 2.035); LO (0.72, 0.925), (0.24, 1.665)
   * - BUF_2
     - A
     - (2.16, 1.295), (2.16, 1.665)
   * - PRIOB_1
     - REQ, EN_IN
     - REQ (1.20, 1.295), (1.20, 1.665); EN_IN on 0.925, 1.295 and 1.665

Every separate piece of a pin's li1 carries its own label, so that pieces joined only on met1
stay in the pin's LEF shapes and none is written to OBS.

Every LEF carries ANTENNAGATEAREA on each input (the poly over diffusion of the gates that the
pin's net drives) and ANTENNADIFFAREA on each output (the source and drain diffusion that the net
touches), both found by connectivity from the drawn layout when ``ubchain build`` writes the LEF.
The gate areas of INV_1 and CARRYN_1 equal W x L summed over their CDL (0.2715 um² for INV_1's
A, 0.5430 for CARRYN_1's A and B), and the diffusion areas equal the sums of Magic's ad and as on
the output net (0.4706 um² for INV_1's Y, 0.5973 for CARRYN_1's CON), in tests/test_antenna.py.
``ubchain block`` runs check_antennas on the routed block: inc16_arb8 has no net or pin violation.
