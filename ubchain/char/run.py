import json
import multiprocessing
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ubchain import ROOT, UbchainError, check, cores
from ubchain.build import CELLS
from ubchain.char import cells as cell_views
from ubchain.char import liberty, session, tables, verilog
from ubchain.functions import NO_LOGIC

LIMITS = ROOT / "signoff" / "ubchain.limits.toml"
SLEWS = [0.01e-9, 0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9]
LOADS = [0.0005e-12, 0.001e-12, 0.002e-12, 0.005e-12, 0.01e-12, 0.02e-12, 0.05e-12]


def corners(wanted, limits=LIMITS):
    """The corners of the limits file whose names start with the given texts, in the given order."""
    every = tomllib.loads(Path(limits).read_text()).get("corner", [])
    names = " ".join(corner["name"] for corner in every)
    found = []
    for text in wanted:
        matches = [corner for corner in every if corner["name"].startswith(text)]
        if not matches:
            raise UbchainError(f"char: no corner starts with {text!r} (corners: {names})")
        if len(matches) > 1:
            both = " and ".join(corner["name"] for corner in matches)
            raise UbchainError(f"char: {text!r} starts {both}; give more of the name")
        if matches[0] not in found:
            found.append(matches[0])
    if not found:
        raise UbchainError("char: give at least one --corner")
    return found


def chosen(names, held, folder):
    """The cells asked for (default: every library cell that the folder holds), with the cells that have no logic
    wherever the folder holds them, in library order."""
    if not held:
        raise UbchainError(f"char: {folder} holds no library cell (no gds/NAME.gds for NAME in {' '.join(CELLS)})")
    names = list(dict.fromkeys(names or held))
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise UbchainError(f"char: {', '.join(unknown)} is not a library cell (cells: {' '.join(CELLS)})")
    absent = [name for name in names if name not in held]
    if absent:
        raise UbchainError(f"char: {folder} lacks {', '.join(absent)}; "
                           f"ubchain build {' '.join(absent)} --out {folder} writes it")
    names += [name for name in NO_LOGIC if name in held and name not in names]
    return sorted(names, key=CELLS.index)


def refuse_partial_views(folder, names):
    """lib/ holds the committed Liberty, which only a build of every cell may write."""
    if (Path(folder) / "lib").resolve() == (ROOT / "lib").resolve() and set(names) != set(CELLS):
        lacking = [name for name in CELLS if name not in names]
        raise UbchainError(f"char: {ROOT / 'lib'} holds the committed Liberty, and this run lacks "
                           f"{', '.join(lacking)}; make views writes it from a build of every cell")


def netlist_folder(folder, logic, held, netlists, stream):
    """The folder of the extracted netlists. Without one given, it is DIR/extracted, where signoff extract first
    writes each netlist that is missing or older than its layout."""
    if netlists:
        return Path(netlists)
    target = folder / "extracted"
    stale = []
    for name in logic:
        netlist, layout = target / f"{name}.spice", folder / "gds" / f"{name}.gds"
        if not netlist.is_file() or netlist.stat().st_mtime < layout.stat().st_mtime:
            stale.append(name)
    if not stale:
        return target
    if shutil.which("signoff") is None:
        raise UbchainError("char: the signoff command is not on PATH, so the netlists cannot be extracted")
    config = check.write_config(folder, held, writer="ubchain char")
    command = ["signoff", "extract", check.from_root(config), *stale, "--to", str(target.resolve()),
               "--out", str((folder / "extract").resolve())]
    print(f"char: {' '.join(command)}", file=stream, flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    if done.returncode:
        raise UbchainError(f"char: signoff extract stopped with status {done.returncode}: "
                           f"{lines[-1] if lines else 'no output'}")
    missing = [name for name in stale if not (target / f"{name}.spice").is_file()]
    if missing:
        raise UbchainError(f"char: signoff extract wrote no netlist of {', '.join(missing)} into {target}")
    return target


def verilog_source(corner_names, folder, mode, repository=ROOT / "lib"):
    """The Liberty that Verilog is written from, or None where no Verilog is written."""
    run_has_typical = verilog.TYPICAL in corner_names
    if mode == "never" or mode == "auto" and not run_has_typical:
        return None
    name = f"ubchain__{verilog.TYPICAL}.lib"
    path = Path(folder) / "lib" / name if run_has_typical else Path(repository) / name
    if not run_has_typical and not path.is_file():
        raise UbchainError(f"char: the Verilog is written from the {verilog.TYPICAL} Liberty, and {path} is missing")
    return path


def held_results(folder, corner_name, views, netlists, slews=SLEWS, loads=LOADS):
    """{cell: figures} of the logic cells whose session in DIR/char/CORNER/NAME is current: its result.json is
    newer than the cell's netlist and layout, and was taken on the same slews and loads."""
    found = {}
    for cell in views:
        if not cell.logic:
            continue
        path = Path(folder) / "char" / corner_name / cell.name / "result.json"
        sources = [Path(netlists) / f"{cell.name}.spice", Path(folder) / "gds" / f"{cell.name}.gds"]
        if not path.is_file() or not all(source.is_file() for source in sources):
            continue
        if any(path.stat().st_mtime < source.stat().st_mtime for source in sources):
            continue
        try:
            figures = json.loads(path.read_text())
        except (OSError, ValueError):
            continue
        grid = figures.get("slews") == list(slews) and figures.get("loads") == [load * cell.drive for load in loads]
        if figures.get("cell") == cell.name and grid:
            found[cell.name] = figures
    return found


def stop_on_terminate(*_):
    raise SystemExit(1)


def worker_start():
    # a worker that is ended raises, so that subprocess.run kills its ngspice too
    signal.signal(signal.SIGTERM, stop_on_terminate)
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def job(task):
    """Characterise one cell at one corner in its own folder."""
    cell, corner, folder, netlist, slews, loads = task
    where = f"char: {cell.name} at {corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    loads = [load * cell.drive for load in loads]
    deck = session.Deck(cell, corner, netlist.resolve(), session.models(), slews, loads)
    path = folder / "session.sp"
    path.write_text(deck.text(f"written by ubchain char: {cell.name} at {corner['name']}"))
    text, status, seconds = session.run(path)
    (folder / "session.log").write_text(text)
    values, grids = session.parse(text, status, deck, where)
    found = tables.results(deck, values, where, grids)
    loading = session.load_time(text)
    count = len(deck.transients)
    found["session"] = {"transients": count, "seconds": round(seconds, 2), "load_seconds": loading,
                        "per_transient": round((seconds - loading) / count, 4) if count else 0.0}
    (folder / "result.json").write_text(json.dumps(found, indent=1) + "\n")
    return cell.name, corner["name"], found


def packed(durations, workers):
    """The wall time of sessions handed out longest first to a number of workers."""
    ends = [0.0] * workers
    for seconds in sorted(durations, reverse=True):
        ends[ends.index(min(ends))] += seconds
    return max(ends)


def characterise(folder, corner_texts, names=None, jobs=None, verilog_mode="auto", netlists=None,
                 slews=SLEWS, loads=LOADS, limits=LIMITS, repository=ROOT / "lib", stream=sys.stdout):
    folder = Path(folder)
    chosen_corners = corners(corner_texts, limits)
    if not folder.is_dir():
        raise UbchainError(f"char: {folder} is not a folder")
    held, _ = check.survey(folder)
    names = chosen(names, held, folder)
    lacking = [name for name in CELLS if name not in held]
    print(f"char: {folder} lacks {', '.join(lacking) if lacking else 'no library cell'}", file=stream)
    refuse_partial_views(folder, names)
    source = verilog_source([corner["name"] for corner in chosen_corners], folder, verilog_mode, repository)
    views = [cell_views.load(name, folder) for name in names]
    logic = [cell for cell in views if cell.logic]
    netlists = netlist_folder(folder, [cell.name for cell in logic], held, netlists, stream)

    tasks = [(cell, corner, folder / "char" / corner["name"] / cell.name, netlists / f"{cell.name}.spice", slews, loads)
             for corner in chosen_corners for cell in logic]

    # what every session needs, before any starts
    session.models()
    for cell, corner, _, netlist, _, _ in tasks:
        if not netlist.is_file():
            raise UbchainError(f"char: {cell.name} at {corner['name']}: the extracted netlist {netlist} is missing "
                               "(signoff extract writes it)")

    # the longest sessions first, so that the pool ends together
    tasks.sort(key=lambda task: -len(task[0].plan()[0]) * (1 + len(task[0].inputs)))
    workers = max(1, min(jobs or cores(), len(tasks) or 1))
    print(f"char: {len(tasks)} sessions on {workers} workers, {len(slews)} slews by {len(loads)} loads", file=stream)
    results = {corner["name"]: {} for corner in chosen_corners}
    begin = time.monotonic()
    with multiprocessing.get_context("fork").Pool(workers, initializer=worker_start) as pool:
        for name, corner_name, found in pool.imap_unordered(job, tasks):
            results[corner_name][name] = found
            figures, windows = found["session"], found["windows"]
            print(f"char: {name:<9} {corner_name:<13} {figures['transients']:>4} transients {figures['seconds']:6.1f} s"
                  f"  (models {figures['load_seconds']:.1f} s, {figures['per_transient']:.3f} s a transient;"
                  f" {windows['extended']} of {windows['count']} energy windows extended, at most"
                  f" {windows['longest']} steps)", file=stream, flush=True)
        # every job is done, so the workers leave on their own: terminate() can leave one of them
        # blocked for good on the task queue's lock that another held when it was ended
        pool.close()
        pool.join()
    wall = time.monotonic() - begin

    # a run over some cells keeps the current sessions of the others, so the Liberty holds the whole folder
    every_view = sorted(views + [cell_views.load(name, folder) for name in held if name not in names],
                        key=lambda view: CELLS.index(view.name))
    written = []
    for corner in chosen_corners:
        fresh = {cell.name: results[corner["name"]][cell.name] for cell in logic}
        kept = held_results(folder, corner["name"], [view for view in every_view if view.name not in fresh],
                            netlists, slews, loads)
        found = kept | fresh
        library = [view for view in every_view if not view.logic or view.name in found]
        path = folder / "lib" / f"ubchain__{corner['name']}.lib"
        liberty.write(path, corner, library, found, slews, loads,
                      lacking=[name for name in CELLS if name not in [view.name for view in library]])
        written.append(path)
        if kept:
            print(f"char: {corner['name']}: {', '.join(kept)} kept from earlier sessions in {folder / 'char'}",
                  file=stream)
        sessions = [figures["session"] for figures in fresh.values()]
        count = sum(figures["transients"] for figures in sessions)
        loading = [figures["load_seconds"] for figures in sessions]
        busy = [figures["seconds"] - figures["load_seconds"] for figures in sessions]
        print(f"char: {corner['name']}: {count} transients in {len(sessions)} sessions, "
              f"{sum(figures['seconds'] for figures in sessions):.0f} s of sessions; models load in "
              f"{sum(loading) / max(1, len(loading)):.1f} s a session, {sum(busy) / max(1, count):.3f} s a transient; "
              f"about {packed([figures['seconds'] for figures in sessions], 2):.0f} s on 2 workers", file=stream)
    print(f"char: {wall:.0f} s on {workers} workers", file=stream)
    if source:
        written += verilog.write(folder, views, source)
    for path in written:
        print(f"char: wrote {path}", file=stream)
    return results
