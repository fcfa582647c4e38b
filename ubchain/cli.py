import argparse
import multiprocessing
import os
import signal
import sys
import threading

from ubchain import UbchainError


def rules_command(args):
    from ubchain import rules
    table = rules.load(args.file)
    if args.list:
        for rule in table:
            print(rule.listing())
    print(f"{len(table)} rules from {args.file}")


def build_command(args):
    from ubchain import build
    build.build(args.cells, args.out, everything=args.all, rule_files=args.rules, template_file=args.template)


def check_command(args):
    from ubchain import check
    return check.check(args.folder, own=args.own, magic=args.magic, klayout=args.klayout, netgen=args.netgen,
                       block=args.block)


def char_command(args):
    from ubchain.char import run
    mode = "never" if args.no_verilog else "always" if args.verilog else "auto"
    run.characterise(args.folder, args.corner, args.cells, jobs=args.jobs, verilog_mode=mode, netlists=args.netlists)


def block_command(args):
    from ubchain import block
    block.block(args.name, args.out)


def compare_command(args):
    from ubchain import compare
    return compare.compare(args.runs, args.out)


def margins_command(args):
    from ubchain import margins
    return margins.margins(args.folder, jobs=args.jobs)


def datasheet_command(args):
    from ubchain import datasheet
    datasheet.datasheet(args.folder, out=args.out, jobs=args.jobs)


def pins_command(args):
    from ubchain import access, block
    from ubchain.build import CELLS
    paths = args.lefs or [access.ROOT / "cells" / name / f"{name}.lef" for name in CELLS]
    technology = args.technology or block.flow_home() / "platforms" / block.KIT_PLATFORM / block.KIT_TECH_LEF
    return access.check(paths, technology)


def parser():
    top = argparse.ArgumentParser(prog="ubchain")
    commands = top.add_subparsers(dest="command", required=True)

    rules_parser = commands.add_parser("rules", help="rule tables")
    rules_verbs = rules_parser.add_subparsers(dest="verb", required=True)
    load_parser = rules_verbs.add_parser("load", help="load a rule table")
    load_parser.add_argument("file")
    load_parser.add_argument("--list", action="store_true", help="print every rule")
    load_parser.set_defaults(run=rules_command)

    build_parser = commands.add_parser("build", help="generate layout and LEF")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--all", action="store_true", help="every library cell")
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("--rules", action="append", metavar="FILE",
                              help="kit rule tables in place of rules/sky130_cells.csv")
    build_parser.add_argument("--template", metavar="FILE",
                              help="a row template table in place of rules/ubchain_template.csv")
    build_parser.set_defaults(run=build_command)

    check_parser = commands.add_parser(
        "check", help="run the own rule deck and sign-off's drawn checks on the cells of a build folder",
        description="Judge the library cells in DIR/gds with the own rule deck (each cell, the row arrangements "
                    "and, with --block, a routed block), then with signoff's drc, abutment and lvs. "
                    "A tool's flag selects its checks, and with no flag all three are run.")
    check_parser.add_argument("folder", metavar="DIR", help="a folder written by ubchain build --out")
    check_parser.add_argument("--own", action="store_true",
                              help="the own rule deck alone (its report goes to DIR/own_rules/report.txt)")
    check_parser.add_argument("--block", metavar="GDS", help="a routed block's GDS for the own rule deck too")
    check_parser.add_argument("--magic", action="store_true",
                              help="drc and abutment (Magic's and KLayout's decks)")
    check_parser.add_argument("--klayout", action="store_true",
                              help="drc and abutment (KLayout's and Magic's decks)")
    check_parser.add_argument("--netgen", action="store_true", help="lvs (Magic extraction, netgen)")
    check_parser.set_defaults(run=check_command)

    char_parser = commands.add_parser(
        "char", help="characterise the logic cells into Liberty and Verilog",
        description="Simulate the extracted netlists of the cells in ngspice and write DIR/lib/ubchain__CORNER.lib "
                    "for each corner. Verilog (DIR/verilog/NAME.v) is written from the tt_025C_1v80 Liberty, "
                    "by default only when that corner is characterised in the same run.")
    char_parser.add_argument("folder", metavar="DIR", help="a folder written by ubchain build --out")
    char_parser.add_argument("--corner", action="append", required=True,
                             help="a corner of signoff/ubchain.limits.toml, by the start of its name")
    char_parser.add_argument("--cells", nargs="+", metavar="NAME",
                             help="these cells of DIR (default: every library cell that DIR holds)")
    char_parser.add_argument("--jobs", type=int, help="ngspice sessions at a time (default: one a core)")
    char_parser.add_argument("--netlists", metavar="FOLDER",
                             help="the netlists of signoff extract (default: DIR/extracted, where missing or "
                                  "stale netlists are extracted first)")
    verilog = char_parser.add_mutually_exclusive_group()
    verilog.add_argument("--no-verilog", action="store_true", help="write no Verilog")
    verilog.add_argument("--verilog", action="store_true",
                         help="write Verilog even without tt_025C_1v80, from lib/ubchain__tt_025C_1v80.lib")
    char_parser.set_defaults(run=char_command)
    block_parser = commands.add_parser("block", help="place and route a block of ubchain cells")
    block_parser.add_argument("name")
    block_parser.add_argument("--out", default="build")
    block_parser.set_defaults(run=block_command)

    compare_parser = commands.add_parser(
        "compare", help="the block beside the same function on the kit's own platforms",
        description="Run the behavioural model of inc16_arb8 through the flow on the kit's platforms and print "
                    "one table with ubchain's routed block (which ubchain block writes first).")
    compare_parser.add_argument("--runs", nargs="+", default=["sky130hs-abc", "sky130hd-abc", "sky130hs-adders",
                                                             "sky130hd-adders"], metavar="RUN",
                                help="sky130hs-abc, sky130hd-abc, sky130hs-adders or sky130hd-adders")
    compare_parser.add_argument("--out", default="build")
    compare_parser.set_defaults(run=compare_command)

    datasheet_parser = commands.add_parser(
        "datasheet", help="one page and plot for every cell beside the kit's comparable cell",
        description="Write NAME.rst and, for a logic cell, NAME.svg from the Liberty of every corner in DIR/lib, "
                    "signoff's lvs and pex on DIR's cells, signoff's benches of the cells without logic, and the kit's "
                    "Liberty of sky130_fd_sc_hd and sky130_fd_sc_hs.")
    datasheet_parser.add_argument("folder", metavar="DIR", help="a folder that make has built, with all five corners")
    datasheet_parser.add_argument("--out", help="where the pages go (default: DIR/datasheets); doc/datasheets, the "
                                                "committed pages, only from a folder with every cell at every corner")
    datasheet_parser.add_argument("--jobs", type=int,
                                  help="Liberty files read at a time (default: one a core that the process may use)")
    datasheet_parser.set_defaults(run=datasheet_command)

    pins_parser = commands.add_parser(
        "pins", help="the router's access points on every signal pin",
        description="Count, from each cell's LEF, the points where the platform's L1M1_PR lands on a signal pin "
                    "and the route can leave; every signal pin needs points on two different met1 tracks.")
    pins_parser.add_argument("lefs", nargs="*", metavar="LEF", help="cell LEF files (default: every library cell's)")
    pins_parser.add_argument("--technology", help="the technology LEF with L1M1_PR and M1M2_PR (default: sky130hs)")
    pins_parser.set_defaults(run=pins_command)

    margins_parser = commands.add_parser(
        "margins", help="the functional margin report at ss_n40C_1v60 and ss_125C_1v60",
        description="Simulate every input vector and every single-input transition of each logic cell in DIR on its "
                    "extracted netlist, report the longest settling time and the largest settled distance from the "
                    "rail at each corner, and name each cell's worst corner. A functional failure fails the command.")
    margins_parser.add_argument("folder", metavar="DIR", help="a folder written by ubchain build --out")
    margins_parser.add_argument("--jobs", type=int, help="ngspice sessions at a time (default: one a core)")
    margins_parser.set_defaults(run=margins_command)
    return top


def interrupt_handler(owner):
    """Ctrl-C ends the command's workers before it stops the command, since a process pool would otherwise wait
    for its queued jobs; a forked worker ignores it."""
    def interrupted(number, frame):
        if os.getpid() != owner:
            return
        for child in multiprocessing.active_children():
            child.terminate()
        raise KeyboardInterrupt
    return interrupted


def main(argv=None):
    args = parser().parse_args(argv)
    main_thread = threading.current_thread() is threading.main_thread()
    if main_thread:
        previous = signal.signal(signal.SIGINT, interrupt_handler(os.getpid()))
    try:
        status = args.run(args)
    except UbchainError as error:
        print(f"ubchain: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("ubchain: interrupted", file=sys.stderr)
        return 130
    finally:
        if main_thread:
            signal.signal(signal.SIGINT, previous)
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
