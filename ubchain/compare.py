import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ubchain import ROOT, UbchainError, block, cores, pending

DESIGN = ROOT / "block" / "inc16_arb8"
MODEL = DESIGN / "inc16_arb8_model.v"
SDC = DESIGN / "inc16_arb8.sdc"
REPORT = DESIGN / "report.tcl"
LIMITS = ROOT / "signoff" / "ubchain.limits.toml"
TYPICAL = "tt_025C_1v80"
ACTIVITY = 0.1

# platform and adder mapping of each run of the behavioural model
RUNS = {
    "sky130hs-abc": ("sky130hs", "abc"),
    "sky130hd-abc": ("sky130hd", "abc"),
    "sky130hs-adders": ("sky130hs", "adders"),
    "sky130hd-adders": ("sky130hd", "adders"),
}
REFERENCE = "sky130hs-abc"
OURS = "ubchain"

# the kit platforms' power grid refuses a core under about 28.8 um a side, so their die is fixed
DIE_AREA = "0 0 50 50"
CORE_AREA = "5 5 45 45"

# the block's targets against the reference run: pending row, figure, largest ratio
TARGETS = [("brief:block:delay_ratio", "delay", 1.0), ("brief:block:area_ratio", "area", 1.15)]
TOOLS = ["make", "yosys", "openroad", "sta"]

# the kit's Liberty energies against its extracted cells, as study/kit_energy/run.sh printed them
KIT_ENERGY = ROOT / "study" / "kit_energy" / "figures.txt"
KIT_ENERGY_SECTION = "energy of a cycle (fJ)"
KIT_ENERGY_HEADER = ["kit", "cell", "supply", "sim", "less", "CV2", "liberty", "liberty", "plus", "CV2",
                     "liberty/sim", "liberty/sim", "(supply)"]


@dataclasses.dataclass
class Figures:
    run: str
    cells: int
    area: float
    delay: float
    start: str
    end: str
    power: float
    counts: dict
    seconds: float = 0.0


def kit_library(platform):
    path = block.flow_home() / "platforms" / platform / "lib" / f"sky130_fd_sc_{platform[-2:]}__{TYPICAL}.lib"
    if not path.is_file():
        raise UbchainError(f"compare: the flow's {platform} platform has no {path.name}")
    return path


def kit_sdc(platform):
    """The block's SDC with the platform's own buf_2 as the driving cell."""
    text = SDC.read_text()
    pattern = r"-lib_cell BUF_2 -pin X"
    if len(re.findall(pattern, text)) != 1:
        raise UbchainError(f"compare: {SDC.relative_to(ROOT)} has no single driving cell '{pattern}'")
    return re.sub(pattern, f"-lib_cell sky130_fd_sc_{platform[-2:]}__buf_2 -pin X", text)


def kit_config(run, work):
    platform, adders = RUNS[run]
    lines = [
        f"# written by ubchain compare: the behavioural model of inc16_arb8 on {platform}",
        "export DESIGN_NAME = inc16_arb8",
        "export DESIGN_NICKNAME = inc16_arb8",
        f"export PLATFORM = {platform}",
        f"export VERILOG_FILES = {MODEL}",
        f"export SDC_FILE = {work / 'inc16_arb8.sdc'}",
        f"export DIE_AREA = {DIE_AREA}",
        f"export CORE_AREA = {CORE_AREA}",
        "export PLACE_DENSITY = 0.55",
        "export DONT_BUFFER_PORTS = 1",
        "export OR_SEED = 1",
    ]
    if adders == "abc":
        lines.append("export ADDER_MAP_FILE :=")
    return "\n".join(lines) + "\n"


def parse_report(text, where):
    """The figures that report.tcl prints, or an error that names what is missing or garbled."""
    def one(pattern, what):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise UbchainError(f"{where}: the report has {len(found)} lines of {what}, not one")
        return found[0]

    def number(value, what):
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
            raise UbchainError(f"{where}: {what} is {value!r}, which is not a number")
        return float(value)

    cells = int(number(one(r"^LOGIC_CELLS (\S+)$", "logic cells"), "the logic cell count"))
    area = number(one(r"^LOGIC_AREA (\S+)$", "logic area"), "the logic area")
    counts = {}
    for name in re.findall(r"^LOGIC_CELL (\S+)$", text, re.MULTILINE):
        counts[name] = counts.get(name, 0) + 1
    if sum(counts.values()) != cells:
        raise UbchainError(f"{where}: the report lists {sum(counts.values())} logic cells but counts {cells}")
    start = one(r"^Startpoint: (\S+)", "startpoint")
    end = one(r"^Endpoint: (\S+)", "endpoint")
    external = number(one(r"^\s*(\S+)\s+\S+\s+[v^]\s+input external delay$", "input external delay"),
                      "the input delay")
    # the slack section repeats the arrival time with a minus sign
    arrival = number(one(r"^\s+([^-\s]\S*)\s+data arrival time$", "data arrival time"), "the arrival time")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", "total power")
    return {"cells": cells, "area": area, "counts": counts, "start": start, "end": end,
            "delay": arrival - external, "power": number(total, "the total power") * 1e6}


def report(run, netlist, sdc, spef, libraries, folder, name="report.txt"):
    """The figures of one routed netlist, from report.tcl in OpenSTA."""
    for path in (netlist, sdc, spef, *libraries):
        if not Path(path).is_file():
            raise UbchainError(f"compare: {run}: {path} is missing")
    environment = {**os.environ, "LIBERTY": " ".join(map(str, libraries)), "NETLIST": str(netlist),
                   "SDC": str(sdc), "SPEF": str(spef), "ACTIVITY": str(ACTIVITY)}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPORT)], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / name).write_text(done.stdout)
    if done.returncode:
        raise UbchainError(f"compare: {run}: sta stopped with status {done.returncode}; see {folder}/{name}")
    return Figures(run, **parse_report(done.stdout, f"compare: {run}"))


def run_kit(run, out):
    platform, _ = RUNS[run]
    work = (out / "compare" / run).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "inc16_arb8.sdc").write_text(kit_sdc(platform))
    (work / "config.mk").write_text(kit_config(run, work))
    settings = [f"DESIGN_CONFIG={work / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores()}"]
    start = time.monotonic()
    block.run_stages(f"compare: {run}", work, settings)
    seconds = time.monotonic() - start
    results = work / "results" / platform / "inc16_arb8" / "base"
    figures = report(run, results / "6_final.v", results / "6_final.sdc", results / "6_final.spef",
                     [kit_library(platform)], work)
    figures.seconds = seconds
    return figures


def ours(out, corner=TYPICAL):
    work = (out / "block" / "inc16_arb8").resolve()
    if not (work / "6_final.v").is_file():
        raise UbchainError(f"compare: {work}/6_final.v is missing; ubchain block inc16_arb8 writes it")
    library = out / "lib" / f"ubchain__{corner}.lib"
    if not library.is_file():
        raise UbchainError(f"compare: {library} is missing, so the block cannot be timed at {corner}; "
                           f"ubchain char {out} --corner {corner} writes it")
    return report(OURS, work / "6_final.v", work / "6_final.sdc", work / "6_final.spef", [library.resolve()], work,
                  f"report_{corner}.txt")


def kit_energy_ratios(path=KIT_ENERGY):
    """{kit cell: its Liberty's internal energy a cycle over the simulated one} from the study's figures."""
    where = Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UbchainError(f"compare: cannot read {where} ({error.strerror}); study/kit_energy/run.sh writes it")
    if KIT_ENERGY_SECTION not in lines:
        raise UbchainError(f"compare: {where} has no section '{KIT_ENERGY_SECTION}'")
    start = lines.index(KIT_ENERGY_SECTION) + 1
    if start >= len(lines) or lines[start].split() != KIT_ENERGY_HEADER:
        raise UbchainError(f"compare: {where}: the section '{KIT_ENERGY_SECTION}' lacks its header line")
    ratios = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        if not line.strip():
            break
        words = line.split()
        if len(words) != 7 or not words[0].startswith("sky130_fd_sc_"):
            raise UbchainError(f"compare: {where}:{number}: cannot read {line.strip()!r}")
        try:
            ratio = float(words[5])
        except ValueError:
            ratio = math.nan
        if not math.isfinite(ratio) or ratio <= 0:
            raise UbchainError(f"compare: {where}:{number}: the ratio {words[5]!r} is not a positive number")
        if words[0] in ratios:
            raise UbchainError(f"compare: {where}:{number}: {words[0]} is given twice")
        ratios[words[0]] = ratio
    if not ratios:
        raise UbchainError(f"compare: {where}: the section '{KIT_ENERGY_SECTION}' holds no cell")
    return ratios


def kit_energy_ratio(ratios, cell):
    if cell not in ratios:
        raise UbchainError(f"compare: study/kit_energy gives no figure of {cell}")
    return ratios[cell]


def hs_power_note(ratios):
    """The caveat on the sky130hs runs' power, whose energies come from the sky130_fd_sc_hs Liberty."""
    hs = sorted(ratio for cell, ratio in ratios.items() if cell.startswith("sky130_fd_sc_hs__"))
    hd = sorted(ratio for cell, ratio in ratios.items() if cell.startswith("sky130_fd_sc_hd__"))
    if not hs or not hd:
        raise UbchainError("compare: study/kit_energy gives no figure of an hs or hd cell")
    return (f"power of the sky130hs runs comes from the sky130_fd_sc_hs Liberty, whose internal energy a cycle is "
            f"{hs[0]:.2f} to {hs[-1]:.2f} times what simulation of the kit's extracted cells gives ({len(hs)} cells, "
            f"{hd[0]:.2f} to {hd[-1]:.2f} for sky130_fd_sc_hd; study/kit_energy)")


def corners(limits=LIMITS):
    """Every corner of the specification, the typical one first."""
    names = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if TYPICAL not in names:
        raise UbchainError(f"compare: {limits} has no corner {TYPICAL}")
    return [TYPICAL] + [name for name in names if name != TYPICAL]


def table(rows):
    lines = [f"{'run':<16} {'logic cells':>11} {'cell area um2':>13} {'worst path ns':>13}  {'power uW':>8}  path",
             "-" * 86]
    for row in rows:
        lines.append(f"{row.run:<16} {row.cells:>11} {row.area:>13.1f} {row.delay:>13.3f}  {row.power:>8.1f}"
                     f"  {row.start} to {row.end}")
    return lines


def judge(rows, pending_keys):
    """(lines that state each target, errors): a missed target must stand in signoff/pending, a met one must not."""
    found = {row.run: row for row in rows}
    if OURS not in found or REFERENCE not in found:
        raise UbchainError(f"compare: the targets need the runs {OURS} and {REFERENCE}")
    lines, errors = [], []
    for key, figure, bound in TARGETS:
        ratio = getattr(found[OURS], figure) / getattr(found[REFERENCE], figure)
        met = ratio <= bound
        listed = key in pending_keys
        lines.append(f"{figure} ratio to {REFERENCE}: {ratio:.3f} (target at most {bound}): "
                     f"{'met' if met else 'missed'}{', listed in signoff/pending' if listed else ''}")
        what = f"compare: the {figure} target ({ratio:.3f}, at most {bound})"
        error = pending.disagreement(key, not met, pending_keys, what)
        if error:
            errors.append(error)
    return lines, errors


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise UbchainError(f"compare: {', '.join(missing)} not on PATH")


def compare(runs, out, stream=sys.stdout):
    unknown = [run for run in runs if run not in RUNS]
    if unknown:
        raise UbchainError(f"compare: {', '.join(unknown)} is not a run (runs: {' '.join(RUNS)})")
    if REFERENCE not in runs:
        raise UbchainError(f"compare: the block's targets are ratios to the run {REFERENCE}, so --runs must "
                           "include it")
    check_tools()
    ratios = kit_energy_ratios()
    out = Path(out)
    rows = [ours(out)]
    others = {corner: ours(out, corner) for corner in corners()[1:]}
    for run in runs:
        figures = run_kit(run, out)
        print(f"compare: {run}: flow on {cores()} cores in {figures.seconds:.0f} s", file=stream, flush=True)
        rows.append(figures)

    lines = table(rows)
    lines += [hs_power_note(ratios)]
    counts = ", ".join(f"{count} {name}" for name, count in sorted(rows[0].counts.items(), key=lambda item: -item[1]))
    lines += ["", f"{OURS} cells: {counts}"]
    lines += [f"{OURS} worst path at {corner}: {figures.delay:.3f} ns ({figures.start} to {figures.end})"
              for corner, figures in others.items()]
    lines += ["the kit's platforms ship Liberty at full voltage for tt_025C_1v80 alone, so they are compared there",
              f"worst path at {TYPICAL} from OpenSTA on 6_final.v with 6_final.spef, less the input delay; "
              f"power with every input at activity {ACTIVITY} a period of the virtual clock"]
    stated, errors = judge(rows, pending.keys())
    lines += stated
    for error in errors:
        print(error, file=sys.stderr)
    status = 1 if errors else 0
    (out / "compare").mkdir(parents=True, exist_ok=True)
    (out / "compare" / "table.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, file=stream)
    return status
