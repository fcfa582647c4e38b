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
     - Not built yet (brief:check:own_rules, brief:fault:psdm_hole). TAP is drawn with its nsdm
       island 0.48 by 1.095 um (0.5256 um², against 0.265 um² for n/psd.11), in
       cells/TAP/TAP.py.
   * - 2
     - inc8 and prio8 at half the kit's figure cannot be met, since CO and EN_OUT need two
       stages.
     - blocks the release
     - inc8 and prio8 limits at 0.65 of the kit's figure, carry8 at 0.5; all rounded down.
     - signoff's spec rows. carry8 runs now (benches/carry8.sp); inc8 and prio8 are not built
       yet (brief:bench:inc8, brief:bench:prio8).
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
       the committed tt Liberty (tests/test_char_views.py). ``make corners`` is not built yet
       (brief:corner rows).
   * - 8
     - The margin report named the corner nearer the rail as worst, with ties undefined.
     - wrong result
     - The longer settling time decides, then the larger distance; a full tie names both.
     - Not built yet (brief:bench:margins).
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
     - carry_energy (CARRYN_1 against maj3_1) is met at every corner. inc_energy, prio_energy and
       gpc_energy (INCB_1 against ha_1, PRIOB_1 against and2b_1, GPC_1 against a21o_1 and
       and2_1) are missed and stand in signoff/pending.
   * - 2
     - The chain rows time only CI to CO and EN_IN to EN_OUT, so shrinking the sum or grant gate
       speeds the chain while S and GRANT get slower; GPC_1 has no delay row.
     - Rows inc_sum, prio_grant, prio_request, gpc_generate and gpc_propagate time CI to S,
       EN_IN to GRANT, REQ to EN_OUT, G and P at 5 fF against the extracted kit cells, and must
       stay below 1 at every corner.
     - All five are met at every corner in ``make test`` (worst 0.870, gpc_generate at
       ff_n40C_1v95).

Repairs after the first landing
-------------------------------

The first landing was run as a new user would run it and loaded with rule tables that were not
written here. Four parts failed, and each was repaired at its cause.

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
     - tests/test_user_commands.py runs the README's five commands in order in a copy of the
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
       while stack nodes still charged at 23 to 62 nW; EN_IN to GRANT rise energy of PRIOB_1
       read about 12% low.
     - wrong result
     - Static power comes from the operating point of the edge's final input state. The window
       ends at the first point of a 2 ns grid, after the ramp and the settling estimate, at
       which the supply current is within 1 nA for each unit of drive plus 2% of that static
       current and every output is within 2% of its rail, extended at most 100 times; a window
       that does not close is an error. Internal nodes are not waited for.
     - tests/test_char.py compares EN_IN to GRANT rise energy with a plain deck integrated over
       200 ns (within 5%, where the old window reads 12% low), and shows that the window of
       EN_IN falling with REQ low closes while grant_stack still drifts; tests/test_char_views.py
       tests the bound and the rails just inside and just past each limit.
