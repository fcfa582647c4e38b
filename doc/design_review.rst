Design review
=============

The plan and the locked specification were reviewed before the first cell was drawn. The table
below holds each finding, the fix that was made and the test or run that covers it now. A finding
whose test is not built yet says so, and its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The own rule deck's rows put a TAP over a TAP and at row ends, so no psdm hole closes and
       the planted small hole can never fail; the routed block's holes are never measured.
     - blocks the release
     - Arrangements X, TAP, Y for every ordered pair, mirrored, with logic cells or FILL_1 over
       and under the TAP; the deck also runs on the routed GDS.
     - The own rule deck (ubchain/own_rules.py) in ``make test``, on every cell, the 400 row
       arrangements and the routed block's 6_final.gds; tests/test_own_rules.py, whose
       test_implant_hole_in_an_abutted_row puts a hole just under and just over 0.265 um² in a
       row of three cells where no cell alone has one, and whose test_hole_against_the_tap
       compares the TAP's hole with a hand calculation; the faults psdm_hole and tap_licon in
       signoff's faults check.
   * - 2
     - inc8 and prio8 at half the kit's figure cannot be met, since CO and EN_OUT need two
       stages.
     - blocks the release
     - inc8 and prio8 limits at 0.65 of the kit's figure, carry8 at 0.5; all rounded down.
     - signoff's spec rows carry8, inc8 and prio8 (benches/carry8.sp, inc8.sp, prio8.sp) at
       every corner in ``make test``. prio8 misses at ff_n40C_1v95 and ff_125C_1v95 and stands
       in signoff/pending.
   * - 3
     - TAP with four supply ports fails LVS, because its taps extract as wires.
     - blocks the release
     - TAP has VPWR and VGND only; benches state that TAP and FILL_1 draw no DC current.
     - signoff's lvs on TAP, and the rows tap_current and fill_current (benches/tap.sp,
       benches/fill.sp), all passing in ``make test``.
   * - 4
     - The block was to be routed before the library had a buffer, a filler and a tie cell.
     - costly rework
     - FILL_1 is drawn with the first cells, TIEHL and BUF_2 with the other central cells.
     - FILL_1, TIEHL and BUF_2 pass signoff's drawn checks, and the block's flow uses them as
       filler, tie cell and buffer; signoff's routed check passes in ``make test``.
   * - 5
     - make test ran pytest before the flow had written the netlists that the block tests read.
     - blocks CI
     - make test runs the flow before the own checks and pytest.
     - ``make test`` runs layout, extraction, characterisation and the block's flow before
       pytest; tests/test_block.py reads the mapped and routed netlists.
   * - 6
     - Stepping slew and load with alterparam and reset reparses the model library at every
       point, which breaks the CI budget on 2 cores.
     - costly rework
     - Slew and load are stepped with alter; each session prints its model-load time and time per
       transient.
     - ``ubchain char`` steps both with alter and prints each session's model-load time,
       transient count and time a transient in every ``make test``; tests/test_char.py checks its
       figures against hand calculations and a plain transient deck.
   * - 7
     - make corners rewrote every Verilog file with specify delays from another corner.
     - blocks the landing
     - Specify delays come from tt_025C_1v80 only; make corners writes only Liberty.
     - ``ubchain char`` writes Verilog only when tt_025C_1v80 is in the run, and a forced run reads
       the committed tt Liberty (tests/test_char_views.py). ``make corners`` passes --no-verilog,
       and tests/test_corners.py runs its flags on INV_1 and finds the Verilog unchanged; signoff's
       rebuilt check compares cells/*/*.v after the corners stage of ``make test``.
   * - 8
     - The margin report named the corner nearer the rail as worst, with ties undefined.
     - wrong result
     - The longer settling time decides, then the larger distance; a full tie names both.
     - tests/test_margins.py: settling times unequal in both orders, times within 1 ps with
       distances in both orders, a full tie naming both, and the swap of two corners' values.
   * - 9
     - ``ubchain build CARRYN_1 PRIOB_1 --out build/`` then ``ubchain check build/`` judged
       missing cells at fixed paths, and another --out was ignored.
     - wrong result
     - build always adds TAP and FILL_1; check judges exactly the cells in its folder and names
       the missing ones.
     - tests/test_check.py runs ``ubchain build CARRYN_1 PRIOB_1 --out other`` and then
       ``ubchain check other --magic --klayout --netgen`` in a copy of the project, and checks the
       cells judged, the cells named as lacking and signoff's verdict. tests/test_build.py checks
       that TAP and FILL_1 are always built.
   * - 10
     - The flow's repair steps may resize CARRYN_1 or remove BUF_2, so the routed block no longer
       uses every cell.
     - costly rework
     - dont_touch on every RTL instance; the block test counts cell types in 6_final.odb.
     - block/inc16_arb8/dont_touch.tcl; tests/test_block.py counts the cell types in
       6_final.odb; signoff's routed check.

Second review
-------------

A second reading of the plan raised the cases below. Both held for the plan, which limited
neither energy nor the delays of the sum, grant and prefix outputs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Fix
     - Test or run that covers it
   * - 1
     - No row limits energy, so a cell widened for speed could use more energy than the kit's
       and still be released.
     - Each carry, increment and priority cell has a row in signoff/ubchain.toml: its supply
       energy a cycle, over that of the comparable extracted kit cell at the same 5 fF load and
       100 ps ramp, must stay below 1 at every corner.
     - carry_energy (CARRYN_1 against maj3_1), inc_energy (INCB_1 against ha_1) and gpc_energy
       (GPC_1 against a21o_1 and and2_1) are met at every corner in ``make test``. prio_energy
       (PRIOB_1 against and2b_1) is missed at every corner and stands in signoff/pending.
   * - 2
     - The chain rows time only CI to CO and EN_IN to EN_OUT, so shrinking the sum or grant gate
       speeds the chain while S and GRANT get slower; GPC_1 has no delay row.
     - Rows inc_sum, prio_grant, prio_request, gpc_generate and gpc_propagate time CI to S,
       EN_IN to GRANT, REQ to EN_OUT, G and P at 5 fF against the extracted kit cells, and must
       stay below 1 at every corner.
     - All five are met at every corner in ``make test``. The largest ratio in signoff's report
       of that run is 0.906, prio_grant at tt_025C_1v80.

Repairs after the first landing
-------------------------------

The README's commands were run in order on a fresh clone of the first landing, and the loader
was given rule tables in shapes that the committed tables do not use. Four parts failed, and each
was repaired at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - ``ubchain char build/`` after ``ubchain build CARRYN_1 PRIOB_1 --out build/`` stopped on
       the first library cell that build/ lacked, and read its netlists from build/extracted
       whatever folder it was given.
     - wrong result
     - ``ubchain char DIR`` characterises the cells that DIR holds, names the ones it lacks in
       one line, extracts with ``signoff extract`` each netlist that DIR/extracted lacks or that
       is older than its layout, and marks a Liberty file of part of the library in its second
       line. It refuses to write lib/ from part of the library.
     - tests/test_user_commands.py runs the README's user commands in order in a copy of the
       project; tests/test_char_views.py covers the cell choice, the guard on lib/ and the
       netlist freshness.
   * - 2
     - ``ubchain block inc16_arb8`` stopped on a GDS that the build folder lacked, and
       ``python3 -m ubchain`` had no entry point.
     - wrong result
     - The block command builds the cells that its folder lacks before the flow;
       ubchain/__main__.py runs the command line.
     - tests/test_block.py (a folder with one cell), tests/test_user_commands.py (every command
       through ``python3 -m ubchain``).
   * - 3
     - The loader refused the kit's NA, loaded a flags table with a lower-case header, flag
       letters, a mid-file byte-order mark and "Section" with a tab as rules, took 0_120,
       full-width digits, signs and exponents as numbers, and kept commas in flag names.
     - wrong result
     - NA loads as no value. A name must be two or more dot-joined parts of ASCII letters,
       digits, '/' or '-', with whitespace allowed only after a slash as the kit writes it. A
       value must be a plain unsigned decimal. Flags split on spaces and commas and must be
       words of letters. Every refusal names the file and line.
     - tests/test_rules.py with a case in tests/cases/rules/ for each class, and both committed
       tables loaded.
   * - 4
     - The energy window closed 2 ns after the edge and took the supply power there as leakage,
       while stack nodes still charged; EN_IN to GRANT rise energy of PRIOB_1 read low.
     - wrong result
     - Static power comes from the operating point of the edge's final input state. The window
       ends at the first point of a 2 ns grid, after the ramp and the settling estimate, at
       which the supply current is within 1 nA for each unit of drive plus 2% of that static
       current and every output is within 2% of its rail, extended at most 100 times; a window
       that does not close is an error. Internal nodes are not waited for.
     - tests/test_char.py compares EN_IN to GRANT rise energy with a plain deck integrated over
       200 ns (within 5%, where the old window reads more than 10% low), and shows that the window of
       EN_IN falling with REQ low closes while grant_stack still drifts; tests/test_char_views.py
       tests the bound and the rails just inside and just past each limit. Since PRIOB_1's redraw
       both test_char.py cases miss (5.5% low on the energy; the node 0.214 V from rest where the
       case asks for 0.3 V), and they stand in signoff/pending as brief:test rows.

Block structure for speed
-------------------------

inc16_arb8 is restructured for speed with every row cell. The structure below was written before
the RTL. The findings that follow it come from a reading of the structure against the
specification and the locked limits, for which no tool was run.

**Incrementer.** Only bit 0 sees three operands. S[0] = A[0] ^ INC ^ CI takes two INCB_1. The
carry into bit 1 is the majority of A[0], INC and CI, which CARRYN_2 gives inverted in one stage
(c1_bar). INV_4 turns c1_bar into the carry c1 that starts the look-ahead, and INV_1 gives the
same carry to bit 1's own sum cell. Above bit 0 every carry is an AND of A bits and c1:
c[i] = c1 & A[1] & ... & A[i-1], with no generate term.

Bits 1 to 15 fall into groups of 4, 4, 4 and 3. Each group's A bits are ANDed in parallel with
the forming of c1: P1 = A[1..4], P2 = A[5..8] and P3 = A[9..12], each as a NOR2 of two NAND2,
which are CARRYN_1 cells with CI tied low (NAND2) or high (NOR2) by TIEHL. The group carries are
looked ahead with GPC_1 cells whose GH input is tied low, so that G = PH & GL and P = PH & PL are
two ANDs sharing PH. GL is tied low where G is not used.

.. list-table::
   :header-rows: 1

   * - Carry
     - Formed as
     - Cell
   * - c5
     - c1 & P1
     - GPC_1 (P)
   * - P23
     - P3 & P2
     - GPC_1 (P)
   * - c9, c13
     - c5 & P2, c5 & P23
     - one GPC_1 (P and G)

Inside a group the carry ripples through the CO outputs of the sum cells: the INCB_1 of bit i
takes A[i] and c[i], gives S[i] = A[i] ^ c[i], and its CO = A[i] & c[i] is c[i+1]. Bit 15's CO
is the carry out, which BUF_2 drives to the COUT port.

**Arbiter.** Eight PRIOB_1 ripple the enable from EN upwards; GRANT[i] = REQ[i] & en[i].

The structure has 42 logic cells: 17 INCB_1, 9 CARRYN_1, 8 PRIOB_1, 3 GPC_1 and one each of
CARRYN_2, INV_4, INV_1, BUF_2 and TIEHL. Its figures and those of the variants below were taken
with OpenSTA on structural netlists before drawing, but the netlists and scripts of that run were
not kept, so no figure of it is quoted here. The variants were: the carries of the two upper groups
looked ahead bit by bit in place of the ripple, every partition of bits 1 to 15 into two to five
groups, and an arbiter whose enables of requests 2, 4 and 6 are looked ahead. The routed block is
timed by ``ubchain compare`` in every ``make test`` (doc/block.rst).

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Done
   * - 1
     - REQ[0] to GRANT[7] alone misses the delay target.
     - blocks the release
     - Look ahead the enables.
     - Not taken now. The incrementer sets the worst path (A[3] to S[12] in the routed block), so
       the look-ahead would cost area and buy no speed. It is the arbiter's structure once the
       incrementer is faster than the arbiter's ripple.
   * - 2
     - The reason first given for keeping the ripple did not follow from the arcs quoted.
     - costly rework
     - Name the look-ahead's worst path.
     - The first look-ahead's worst path is REQ[1] through a NOR2, GPC_1 G and P and three
       PRIOB_1 EN_OUT to GRANT[7]. No figure of the variants is quoted, since their run was not
       kept.
   * - 3
     - The incrementer's floor was claimed for the cells, while 0.2 to 0.3 ns of it is the
       group ripple, a choice; the worst path starts at A[2], not at c1.
     - blocks the release
     - Look ahead inside the upper groups, and show the area cost.
     - The ripple is kept for area. The look-ahead inside the upper groups costs about a GPC_1
       pair a bit. The wording now says the group ANDs are formed in parallel with c1.
   * - 4
     - The block's area misses 1.15 of sky130hs with ABC, and the forced cells do not explain
       it.
     - blocks the release
     - Cut 43 um² or give a measured reason.
     - The speed is kept, and the miss stands in signoff/pending as brief:block:area_ratio with
       the figures of ``ubchain compare``. The single-stage prefix cells of the next release are
       the way to a smaller block.
   * - 5
     - INV_4 drives one GPC_1 pin and BUF_2 only the COUT port, not nodes of high fan-out.
     - costly rework
     - Put them on nodes that fan out.
     - No logic node of this structure fans out beyond two pins. INV_4 and INV_1 split c1's two
       loads, and BUF_2 drives COUT, which has slack. The roles are kept and stated so; high
       fan-out nodes come with the look-ahead variants above.
   * - 6
     - Repair steps may add, split or remove cells in spite of dont_touch on instances.
     - costly rework
     - dont_touch on nets, or check the order of steps.
     - The routed block holds exactly the 42 cells of the RTL, TIEHL among them, counted in
       6_final.odb by tests/test_block.py.
   * - 7
     - No figure at ss_n40C_1v60, and the arbiter, EN, COUT and S[0] paths are not given.
     - minor
     - Time every endpoint at both slow corners.
     - ``ubchain compare`` reports the routed block's worst path at every corner of the
       specification, ss_n40C_1v60 included. The arbiter, EN, COUT and S[0] paths are not given
       separately.
   * - 8
     - GL of the two GPC_1 whose G is unused was not stated.
     - minor
     - Tie it.
     - GL is tied low in both; the text says so.
   * - 9
     - P2, a NOR2 rising through two pfets, drives a PH pin.
     - minor
     - Put P3 on PH and P2 on PL.
     - Done.
   * - 10
     - The default timing arcs are the slowest side state, which may make the figures
       pessimistic.
     - minor
     - Report the arcs that OpenSTA uses.
     - Not done; the routed figures use the same Liberty for every run of ubchain's cells.
   * - 11
     - The kit figure was cited without its command and run.
     - minor
     - Cite the command and quote ratios.
     - doc/block.rst gives the table with the run that made it.
   * - 12
     - One TIEHL sets every NAND2 and NOR2, and TIEHL has a state with both outputs floating.
     - wrong result if it happens
     - Split the ties, check TIEHL at power-up.
     - Outside this structure. signoff's logic check finds TIEHL's HI and LO at their rails in
       ngspice at tt_025C_1v80 and ss_125C_1v60; a power-up ramp was not simulated.

Findings after the second landing
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - INCB_1's S was nor(CO, nor(A, CI)), so its delays followed the load on CO, which no table
       indexed by S's load holds.
     - S is an aoi21 of A, CI and nor(A, CI).
     - Row inc_sum_load at every corner; study/incb_sum.
