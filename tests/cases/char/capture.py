# writes inv_1*.out here from one ngspice session of INV_1 at tt_025C_1v80; run after make extract
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ubchain.char import cells, run, session  # noqa: E402
from ubchain.functions import FUNCTIONS, Expression  # noqa: E402

CASES = Path(__file__).resolve().parent
SLEWS = [0.05e-9]
LOADS = [0.002e-12, 0.01e-12]
AREA = 4.7952


def deck(netlist="INV_1.spice", models="sky130.lib.spice"):
    ports, letters = cells.read_cdl(ROOT / "cells" / "INV_1" / "INV_1.cdl")
    functions = {output: Expression(text) for output, text in FUNCTIONS["INV_1"].items()}
    cell = cells.Cell("INV_1", ports, letters, functions, AREA, 1)
    corner, = run.corners(["tt_025C"])
    return session.Deck(cell, corner, netlist, models, SLEWS, LOADS)


def named(built, key):
    return next(measure.name for measure in built.measures if measure.key == key)


def main():
    netlist = ROOT / "build" / "extracted" / "INV_1.spice"
    if not netlist.is_file():
        sys.exit(f"capture: {netlist} is missing; make extract writes it")
    built = deck(netlist, session.models())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "session.sp"
        path.write_text(built.text("written by ubchain char: INV_1 at tt_025C_1v80"))
        text, status, _ = session.run(path)
    if status:
        sys.exit(f"capture: ngspice stopped with status {status}")
    text = re.sub(r"(?m)^(Netlist loading time=).*$", r"\g<1> 9.0", text)
    text = re.sub(r"(?m)^(\s*Transient Analysis \(linearized\)).*$", r"\1", text)
    what = "(slew 0.05 ns, loads 0.002 and 0.01 pF)"
    cases = {"inv_1.out": ("ngspice -b output of the session that ubchain char runs for INV_1 at tt_025C_1v80 "
                           + what, text)}

    slew = named(built, ("slew", 0, 0, "Y"))
    cases["inv_1_missing.out"] = (f"inv_1.out without the line of {slew}",
                                  re.sub(rf"(?m)^MEASURE {slew} .*\n", "", text))

    delay = named(built, ("delay", 1, 1, "Y"))
    cases["inv_1_garbled.out"] = (f"inv_1.out with a message written into the number of {delay}",
                                  re.sub(rf"(?m)^(MEASURE {delay} \S{{6}})\S*$", r"\1Note: 1", text))

    failed = named(built, ("slew", 1, 1, "Y"))
    message = (f"Error: measure  {failed}  trig(TARG) : out of interval\n"
               f" meas tran {failed} trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1 failed!\n\n"
               f"Error: &{failed}: no such variable.\nMEASURE {failed} \n")
    cases["inv_1_failed.out"] = (f"inv_1.out with the measure {failed} failed, as ngspice prints it",
                                 re.sub(rf"(?m)^{failed}\s+=.*\nMEASURE {failed} .*\n", lambda _: message, text))

    head = text[:text.index("TRAN 1\n")]
    cases["inv_1_aborted.out"] = (
        "inv_1.out cut short where transient 1 stops on a time step too small",
        head + "TRAN 1\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
               "doAnalyses: TRAN:  Timestep too small; time = 2.06713e-09, timestep = 1.25e-22: "
               "trouble with node \"y\"\n\n"
               "tran simulation(s) aborted\n")

    opening = text.index("TABLE 1\n")
    rows = [line for line in text[opening:text.index("END TABLE 1")].splitlines() if re.match(r"\d+\t", line)]
    cases["inv_1_table_cut.out"] = ("inv_1.out cut short within the table of transient 1",
                                    text[:text.index(rows[len(rows) // 2], opening)])

    row = next(line for line in text[text.index("TABLE 0\n"):].splitlines() if line.startswith("5\t"))
    damaged = row.split("\t")
    damaged[2] = damaged[2][:5] + "#"
    cases["inv_1_table_garbled.out"] = ("inv_1.out with row 5 of the table of transient 0 garbled",
                                        text.replace(row, "\t".join(damaged), 1))

    for name, (about, body) in cases.items():
        (CASES / name).write_text(f"written by tests/cases/char/capture.py: {about}\n{body}")
        print(f"capture: wrote {CASES / name}")


if __name__ == "__main__":
    main()
