"""Each INCB_1 candidate drawn, extracted and simulated in a copy of the project."""
import argparse
import csv
import importlib.util
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from project import copy_project  # noqa: E402
from ubchain.char import run as characterise, session  # noqa: E402
from ubchain.compare import corners  # noqa: E402

STUDY = ROOT / "study" / "incb_sum"
CORNERS = corners()
SECTIONS = {corner["name"]: corner for corner in characterise.corners(CORNERS)}
BENCHES = ["inc8", "inc_sum", "inc_energy"]
# S load, then CO load or None for open, fF; each case is set beside S at the same load with CO open
ISOLATION = [(1.0, None), (1.0, 1.0), (1.0, 5.0), (5.0, None), (5.0, 5.0), (5.0, 20.0)]

SPEC = importlib.util.spec_from_file_location("inc_sum_load", ROOT / "benches" / "inc_sum_load.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


class StudyError(Exception):
    pass


def run(arguments, folder, log, misses=False):
    """misses: signoff sim exits 1 on a missed row, which is a result here; its values are checked later."""
    with open(log, "w") as stream:
        done = subprocess.run(arguments, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode and not (misses and done.returncode == 1 and "Not a sign-off" in Path(log).read_text()):
        raise StudyError(f"{' '.join(map(str, arguments))} failed in {folder}; see {log}")


def wiring(netlist, nets):
    totals = dict.fromkeys(nets, 0.0)
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("Cw"):
            _, first, second, value = line.split()[:4]
            for net in (first, second):
                if net in totals:
                    totals[net] += float(value) * 1e15
    return totals


def run_folder(folder, kind, corner):
    """A folder for one deck, with the header that signoff would give it at the corner."""
    section = SECTIONS[corner]
    place = folder / kind / corner
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(f'.lib "{session.models()}" {section["process"]}\n.temp {section["temp"]}\n'
                      f".param vdd={section['vdd']}\n")
    return place, header, section["vdd"]


def delays_of(place, measures, found, key):
    delays = {}
    for measure in measures:
        for edge in ("rise", "fall"):
            value = found.get(f"delay_{edge}_{measure[4]}")
            if value is None:
                raise StudyError(f"{place}: no delay_{edge}_{measure[4]}")
            delays[key(measure, edge)] = value * 1e12
    return delays


def isolation(folder, netlist, corner):
    """CI to S and A to S delays with the other input high and low, 100 ps, for each case of ISOLATION, in ps."""
    place, header, vdd = run_folder(folder, "isolation", corner)
    order = bench.ports(netlist, "INCB_1")
    # S = A ^ CI: inverting with the other input high, following it with the other input low
    arcs = [("CI", {"A": 1}), ("A", {"CI": 1}), ("CI", {"A": 0}), ("A", {"CI": 0})]
    senses = ["negative_unate", "negative_unate", "positive_unate", "positive_unate"]
    text, measures = bench.deck(header, netlist, "INCB_1", order, "S", "CO", arcs, ISOLATION, vdd, senses)
    found = bench.simulate(place, text)
    return delays_of(place, measures, found,
                     lambda measure, edge: (measure[0], next(iter(measure[1].values())), edge, measure[2], measure[3]))


def carry_delays(folder, netlist, corner):
    """A to CO and CI to CO with the other input high, 100 ps, CO and S at 5 fF, in ps by input and output edge."""
    place, header, vdd = run_folder(folder, "carry", corner)
    order = bench.ports(netlist, "INCB_1")
    arcs = [("CI", {"A": 1}), ("A", {"CI": 1})]
    text, measures = bench.deck(header, netlist, "INCB_1", order, "CO", "S", arcs, [(5.0, 5.0)], vdd,
                                ["positive_unate", "positive_unate"])
    found = bench.simulate(place, text)
    return delays_of(place, measures, found, lambda measure, edge: (measure[0], edge))


def spread(delays, input_name):
    """Rise against fall of S at 5 fF with CO at 5 fF, each the slower side state, as the default tables hold them."""
    def output(edge):
        opposite = "fall" if edge == "rise" else "rise"
        return max(delays[input_name, 1, opposite, 5.0, 5.0], delays[input_name, 0, edge, 5.0, 5.0])
    rise, fall = output("rise"), output("fall")
    return abs(rise - fall) / max(rise, fall), rise, fall


def generator_of(name):
    """The candidate's own generator, the one of the candidate that its file 'generator' names, or None for the
    cell's."""
    source = STUDY / "candidates" / name
    if (source / "INCB_1.py").is_file():
        return source / "INCB_1.py"
    if (source / "generator").is_file():
        other = (source / "generator").read_text().strip()
        if not (STUDY / "candidates" / other / "INCB_1.py").is_file():
            raise StudyError(f"{name} takes the generator of {other}, which has none")
        return STUDY / "candidates" / other / "INCB_1.py"
    return None


def candidate(name, work, jobs):
    source = STUDY / "candidates" / name
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy_project(folder)
    shutil.copy2(source / "INCB_1.cdl", folder / "cells" / "INCB_1" / "INCB_1.cdl")
    generator = generator_of(name)
    if generator:
        shutil.copy2(generator, folder / "cells" / "INCB_1" / "INCB_1.py")
    run([sys.executable, "-m", "ubchain.cli", "build", "INCB_1", "INV_1", "--out", "build"], folder, folder / "build.log")
    run(["signoff", "extract", "signoff/ubchain.toml", "-D", "out=build", "--to", "build/extracted", "-j", str(jobs),
         "INCB_1", "INV_1", "sky130_fd_sc_hd__ha_1"], folder, folder / "extract.log")
    run(["signoff", "sim", "signoff/ubchain.toml", *BENCHES, "-D", "out=build", "--out", "build/study"], folder,
        folder / "sim.log", misses=True)
    values = {}
    with open(folder / "build" / "study" / "spec" / "values.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            if line["netlist"] != "layout":
                raise StudyError(f"{name}: {line['row']} was not simulated on the extracted layout")
            values[line["row"], line["where"]] = float(line["value"])
    netlist = folder / "build" / "extracted" / "INCB_1.spice"
    with ThreadPoolExecutor(jobs) as pool:
        delays = dict(zip(CORNERS, pool.map(lambda corner: isolation(folder, netlist, corner), CORNERS)))
    carry = carry_delays(folder, netlist, "tt_025C_1v80")
    devices = [line.split() for line in (folder / "cells" / "INCB_1" / "INCB_1.cdl").read_text().splitlines()
               if line.startswith("M")]
    return values, delays, carry, wiring(netlist, ["CI", "CO", "carry_bar", "S", "A"]), devices


def report(name, values, delays, carry, wires, devices):
    print(f"== {name}")
    print("devices: " + ", ".join(f"{words[0]} {words[2]} {words[-2].split('=')[1]}" for words in devices))
    print("wiring (fF): " + ", ".join(f"{net} {value:.2f}" for net, value in wires.items()))
    print(f"{'corner':14s} {'inc8 (ps)':>10s} {'inc_sum':>8s} {'inc_energy':>10s} {'S shift (ps)':>13s} "
          f"{'S shift (%)':>12s}")
    for corner in CORNERS:
        inc8 = values.get((f"inc8_{corner}", corner))
        inc_sum = values.get(("inc_sum", corner))
        energy = values.get(("inc_energy", corner))
        if None in (inc8, inc_sum, energy):
            raise StudyError(f"{name}: signoff sim gave no figure at {corner}")
        # the largest change of an S delay from CO open to a loaded CO, at the same S load
        shifts = [(abs(value - delays[corner][key[:4] + (None,)]), delays[corner][key[:4] + (None,)])
                  for key, value in delays[corner].items() if key[4] is not None]
        shift = max(change for change, _ in shifts)
        share = max(change / base for change, base in shifts)
        print(f"{corner:14s} {inc8:10.1f} {inc_sum:8.3f} {energy:10.3f} {shift:13.1f} {share:12.1%}")
    for input_name in ("A", "CI"):
        share, rise, fall = spread(delays["tt_025C_1v80"], input_name)
        print(f"spread of {input_name} to S at tt_025C_1v80, 100 ps, S and CO at 5 fF: {share:.1%} "
              f"(rise {rise:.1f} ps, fall {fall:.1f} ps)")
    for input_name in ("A", "CI"):
        rise, fall = carry[input_name, "rise"], carry[input_name, "fall"]
        print(f"spread of {input_name} to CO at tt_025C_1v80, 100 ps, CO and S at 5 fF: "
              f"{abs(rise - fall) / max(rise, fall):.1%} (rise {rise:.1f} ps, fall {fall:.1f} ps)")
    print("S delays at tt_025C_1v80 (ps), by input, side state, input edge, S load and CO load:")
    for key, value in sorted(delays["tt_025C_1v80"].items(), key=lambda item: (*item[0][:4], item[0][4] or 0)):
        other = "open" if key[4] is None else f"{key[4]:g} fF"
        side = "A" if key[0] == "CI" else "CI"
        print(f"  {key[0]} {key[2]} with {side} = {key[1]}, S {key[3]:g} fF, CO {other}: {value:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "incb_sum"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    work = Path(args.work)
    try:
        for name in args.candidates:
            if not (STUDY / "candidates" / name / "INCB_1.cdl").is_file():
                raise StudyError(f"no candidate {name} under {STUDY / 'candidates'}")
        for name in args.candidates:
            report(name, *candidate(name, work, args.jobs))
            sys.stdout.flush()
    except (StudyError, bench.UbchainError, OSError, ValueError) as problem:
        print(f"incb_sum: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
