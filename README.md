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

`make test` installs the package's test extras (pytest) with pip when pytest is missing.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ubchain.toml` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

Cells can also be built, judged and characterised in a folder of their own. After
`pip install -e .`, these run in this order on a fresh clone:

    ubchain rules load rules/sky130_cells.csv --list         # the kit rules that the generators read
    ubchain build CARRYN_1 PRIOB_1 --out build/              # TAP and FILL_1 are always built too
    ubchain check build/ --magic --klayout --netgen          # the own rule deck, then signoff's drc, abutment and lvs
    ubchain char build/ --corner tt_025C --corner ss_125C    # Liberty and Verilog of build/'s cells
    ubchain block inc16_arb8                                 # builds the cells the block lacks, then the flow
    ubchain margins build/                                   # settling and rest levels at ss_n40C and ss_125C

`ubchain check` and `ubchain char` name every library cell that the folder lacks. `check` runs the
own rule deck on the folder's cells and row arrangements (report in DIR/own_rules/report.txt;
`--own` runs it alone, `--block GDS` adds a routed block), then writes DIR/check.toml and ends
with signoff's last line and exit status; a FAIL of the deck fails it too. `char` extracts with
`signoff extract` each netlist that DIR/extracted lacks or that is older than its layout, and writes
DIR/lib/ and DIR/verilog/; a Liberty file of part of the library says so in its second line, and
the committed views in lib/ and cells/ are only written by `make` from a build of every cell.
`margins` simulates every input vector and every single-input transition of each logic cell in
DIR, writes DIR/margins/report.txt, names each cell's worst corner and fails on a functional
failure. `python3 -m ubchain` is the same command as `ubchain`.

After `make`, `ubchain datasheet build/` writes one page a cell (doc/datasheets/NAME.rst, with a plot
NAME.svg for every cell with a timing arc) beside the kit's comparable cell; it needs all five
corners in build/lib/.

`make corners` characterises ss_n40C_1v60, ff_n40C_1v95 and ff_125C_1v95 into build/lib/ (Liberty
only: the Verilog's specify delays stay from tt_025C_1v80); `make` and `make test` run it after the
first two corners.

The block is judged against the same function on the kit's own platforms with

    make compare    # inc16_arb8 beside sky130hs and sky130hd, with ABC and with the flow's adder map

which prints one table of logic cells, cell area, worst path and power; `make test` runs the two
ABC runs.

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
