# ubchain

ubchain is a small arithmetic standard-cell library for SKY130, drawn on the row of the kit's
high-speed library (3.33 um high, 0.48 um site). Its cells carry the carry, increment and priority
paths of datapaths. Every view is rebuilt from source: the layout by klayout.db generators that
read every dimension from the rule tables in rules/, the LEF from that layout, and the judgement
by the machine's `signoff` command.

The library is described in doc/library.rst, its block inc16_arb8 beside the kit in
doc/block.rst, and the reviews of its plan in doc/design_review.rst.

## Set-up

On a fresh machine, from the repository's root:

    make          # the whole library, from source to signoff run
    make test     # the tests and signoff run (what CI runs, through .ci/run)

The stages that need them install the package's dependencies and test extras (the Liberty parser
and pytest) with pip where they are missing, since signoff's fault old_strip_logic runs pytest.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ubchain.toml` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

The Makefile's targets are the files of build/ (another folder with `OUT=DIR`), with their sources
as prerequisites, so a target redoes only what is stale. A cell is drawn again only when its
generator, its CDL, a rule table or the drawing code is newer than its layout, and extracted again
only when its layout is newer than its netlist.

## Cells in a folder of their own

Cells can be built, judged and characterised in a folder of their own. These commands run in this
order on a fresh clone:

    pip install -e .
    ubchain rules load rules/sky130_cells.csv --list         # the kit rules that the generators read
    ubchain build CARRYN_1 PRIOB_1 --out build/              # TAP and FILL_1 are always built too
    ubchain check build/ --magic --klayout --netgen          # the own rule deck, then signoff's drc, abutment and lvs
    ubchain char build/ --corner tt_025C --corner ss_125C    # Liberty and Verilog of build/'s cells
    ubchain block inc16_arb8                                 # builds and characterises what build/ lacks, then the flow
    ubchain margins build/                                   # settling and rest levels at ss_n40C and ss_125C
    make corners                                             # every cell at the other three corners
    ubchain datasheet build/                                 # one page a cell in build/datasheets/
    python3 -m ubchain pins                                  # the router's access points on every signal pin
    make compare                                             # inc16_arb8 beside sky130hs and sky130hd

`python3 -m ubchain` is the same command as `ubchain`. `ubchain build` draws every dimension from
rules/sky130_cells.csv and rules/ubchain_template.csv; `--rules FILE` replaces the kit table and
`--template FILE` the row template.

`ubchain check` and `ubchain char` name every library cell that the folder lacks. `check` runs the
own rule deck on the folder's cells and row arrangements (report in DIR/own_rules/report.txt;
`--own` runs it alone, `--block GDS` adds a routed block), then writes DIR/check.toml and ends
with signoff's last line and exit status; a FAIL of the deck fails it too.

`char` extracts with `signoff extract` each netlist that DIR/extracted lacks or that is older than
its layout, runs one session a cell and corner in DIR/char/CORNER/NAME/, and writes DIR/lib/ and
DIR/verilog/. The Liberty of a corner holds every cell of DIR whose session there is current (newer
than the cell's netlist and layout, on the same slews and loads), so a run over some cells keeps
the others. A Liberty file that lacks a library cell names it in its second line. The committed
views in lib/ and cells/ are only written by `make` from a build of every cell.

`ubchain block inc16_arb8 --out DIR` (DIR is build/ by default) places and routes the block on
DIR's own views: the LEF in DIR/lef/ and DIR/site/, the Liberty in DIR/lib/ at tt_025C_1v80 and
ss_125C_1v60, and DIR/gds/. It first builds the cells that DIR lacks and characterises at both
corners every cell that DIR/lib lacks, and prints where its results are written
(DIR/block/inc16_arb8/).

`margins` simulates every input vector and every single-input transition of each logic cell in
DIR, writes DIR/margins/report.txt, names each cell's worst corner and fails on a functional
failure.

`make corners` characterises every cell at ss_n40C_1v60, ff_n40C_1v95 and ff_125C_1v95 into
build/lib/ (Liberty only: the Verilog's specify delays stay from tt_025C_1v80). It draws and
extracts nothing that is current. `ubchain datasheet DIR` needs all five corners of every cell in
DIR/lib/.

The block is judged against the same function on the kit's own platforms with

    make compare    # inc16_arb8 beside sky130hs and sky130hd, with ABC and with the flow's adder map

which prints one table of logic cells, cell area, worst path and power, with ubchain's block timed
on the Liberty of build/lib/ at every corner; `make test` runs the two ABC runs.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and benches |
| Python 3.11 with klayout (PyPI) | rule loader, layout generators, LEF writer, tests |
| ngspice | characterisation, benches and tests |
| OpenROAD-flow-scripts ($FLOW_HOME), Yosys, OpenROAD | the block's flow |
| Icarus Verilog | the block's testbench |
| Magic, Netgen, KLayout | called by signoff |
| make, patch | the build, and signoff's planted faults |

The kit is read from $PDK_ROOT (sky130A). `.ci/run` installs the Python package with its test
extras and any missing Debian package, checks that every tool is on PATH, runs `make test` and
prints each stage's time. Every package that the project names is served on this machine.

## Layout of the repository

| Folder | Holds |
|---|---|
| ubchain/ | the package: command line, rule loader, drawing helpers, LEF writer, characteriser, block flow and comparison |
| rules/ | sky130_cells.csv (kit rules), ubchain_template.csv (the row template) |
| cells/NAME/ | the cell's CDL (written by hand), its generator and its LEF |
| lef/ | ubchain_site.lef |
| benches/ | specification and project benches for signoff |
| block/ | inc16_arb8 (RTL, behavioural model, testbench, SDC, flow settings, report script) and the platform's Tcl |
| signoff/ | ubchain.toml, ubchain.limits.toml (locked), pending |
| tests/ | pytest files, cases/ (inputs written here), faults/ (planted bugs) |

Nothing under build/ is committed.
