import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ubchain import ROOT, UbchainError, cores, pending
from ubchain.build import CELLS, build
from ubchain.char import cells as cell_views
from ubchain.char import liberty
from ubchain.char import run as char_run

BLOCKS = ["inc16_arb8"]
# the corners of the platform's Liberty
CORNERS = ["tt_025C_1v80", "ss_125C_1v60"]
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = ["make", "yosys", "openroad", "klayout"]

# files of the flow's platforms that it reads at run time, copied into build/ only; the
# KLayout technology comes from sky130hd because sky130hs's maps no routing layer to GDS
KIT_PLATFORM = "sky130hs"
KIT_FILES = [("sky130hs", "fastroute.tcl"), ("sky130hs", "setRC.tcl"),
             ("sky130hs", "rcx_patterns.rules"), ("sky130hs", "fill.json"),
             ("sky130hd", "sky130hd.lyt"), ("sky130hd", "sky130hd.lyp")]
KIT_TECH_LEF = "lef/sky130_fd_sc_hs.tlef"

WELL_LAYERS = """LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
END pwell

"""


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise UbchainError("block: FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise UbchainError(f"block: {', '.join(missing)} not on PATH")


def technology_lef(kit, site):
    """The kit's technology LEF with the well layers the cells' body pins use and ubchain's site."""
    text = kit.read_text()
    marker = "LAYER li1"
    if marker not in text:
        raise UbchainError(f"block: {kit} has no {marker}")
    site_text = site.read_text()
    start, end = site_text.index("SITE "), site_text.index("END LIBRARY")
    text = text.replace(marker, WELL_LAYERS + marker, 1)
    return text.replace(marker, site_text[start:end] + "\n" + marker, 1)


def cell_lef(paths):
    """Every cell's macro in one LEF."""
    macros = []
    for path in paths:
        text = path.read_text()
        start, end = text.find("MACRO "), text.find("END LIBRARY")
        if start < 0 or end < 0:
            raise UbchainError(f"block: {path} holds no macro")
        macros.append(text[start:end].rstrip() + "\n")
    return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(macros) + "\nEND LIBRARY\n"


def library_cells(path):
    """The cell names of a Liberty file, or none where the file is missing."""
    if not path.is_file():
        return []
    try:
        library = liberty.read(path)
    except UbchainError as error:
        raise UbchainError(f"block: {error}") from None
    return [liberty.name(group) for group in library.get_groups("cell")]


def lacking_cells(out, corner_name):
    """The library cells that out/lib lacks at a corner, or whose figures there are older than their layout or
    netlist, or were taken on another grid."""
    listed = library_cells(out / "lib" / f"ubchain__{corner_name}.lib")
    views = [cell_views.load(name, out) for name in CELLS]
    current = char_run.held_results(out, corner_name, views, out / "extracted")
    return [view.name for view in views if view.name not in listed or view.logic and view.name not in current]


def characterise(out):
    """Characterise at the block's corners every cell that out/lib lacks; the characteriser extracts the netlists
    that are missing or stale first."""
    lacking = {corner: lacking_cells(out, corner) for corner in CORNERS}
    for corner, names in lacking.items():
        if names:
            print(f"block: {out}/lib lacks {', '.join(names)} at {corner}, so ubchain char characterises them",
                  flush=True)
    for names in sorted({tuple(names) for names in lacking.values() if names}):
        char_run.characterise(out, [corner for corner in CORNERS if tuple(lacking[corner]) == names], list(names))
    for corner in CORNERS:
        still = lacking_cells(out, corner)
        if still:
            raise UbchainError(f"block: {out}/lib/ubchain__{corner}.lib still lacks {', '.join(still)}")


def folder_file(path, command):
    if not path.is_file():
        raise UbchainError(f"block: {path} is missing; {command} writes it")
    return path


def write_platform(out):
    platform = out / "platform" / "ubchain"
    kit = flow_home() / "platforms" / KIT_PLATFORM
    for folder in ("lef", "lib", "gds"):
        (platform / folder).mkdir(parents=True, exist_ok=True)

    # the folder's own views, so that they match its GDS
    build_command = f"ubchain build --all --out {out}"
    site = folder_file(out / "site" / "ubchain_site.lef", build_command)
    (platform / "lef" / "ubchain.tlef").write_text(technology_lef(kit / KIT_TECH_LEF, site))
    lefs = [folder_file(out / "lef" / f"{name}.lef", build_command) for name in CELLS]
    (platform / "lef" / "ubchain_cells.lef").write_text(cell_lef(lefs))
    for corner in CORNERS:
        source = folder_file(out / "lib" / f"ubchain__{corner}.lib", f"ubchain char {out} --corner {corner}")
        shutil.copy(source, platform / "lib" / source.name)
    for name in CELLS:
        source = folder_file(out / "gds" / f"{name}.gds", build_command)
        shutil.copy(source, platform / "gds" / source.name)

    for path in (ROOT / "block" / "platform").iterdir():
        shutil.copy(path, platform / path.name)
    for source_platform, name in KIT_FILES:
        source = flow_home() / "platforms" / source_platform / name
        if not source.is_file():
            raise UbchainError(f"block: the flow's {source_platform} platform has no {name}")
        shutil.copy(source, platform / name)
    return platform


def run_stages(label, work, settings):
    """The flow's stages from synthesis to the final GDS in work, each timed; its output goes to work/flow.log."""
    log = work / "flow.log"
    with log.open("w") as stream:
        for stage in STAGES:
            start = time.monotonic()
            # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so TMPDIR is kept short
            result = subprocess.run(["make", "-f", str(flow_home() / "Makefile"), *settings, stage],
                                    cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                    env={**os.environ, "TMPDIR": "/tmp"})
            print(f"{label} {stage:<9} {time.monotonic() - start:6.1f} s"
                  f"{'' if result.returncode == 0 else '  FAILED'}", flush=True)
            if result.returncode:
                raise UbchainError(f"{label}: flow step {stage} failed; see {log}")


def run_flow(name, out, platform):
    work = out / "block" / name
    work.mkdir(parents=True, exist_ok=True)
    design = ROOT / "block" / name
    settings = [
        f"DESIGN_CONFIG={design / 'config.mk'}",
        f"PLATFORM_DIR={platform.resolve()}",
        f"BLOCK_DIR={design}",
        f"WORK_HOME={work.resolve()}",
        f"NUM_CORES={cores()}",
    ]
    run_stages(f"block: {name}", work, settings)

    # the mapped netlist is 1_2_yosys.v, the routed one 6_final.v with its parasitics in 6_final.spef
    results = work / "results" / "ubchain" / name / "base"
    for file in ("1_2_yosys.v", "6_final.v", "6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef"):
        if not (results / file).is_file():
            raise UbchainError(f"block: the flow wrote no {file} for {name}")
        shutil.copy(results / file, work / file)
    return work


def antennas(work):
    """(net violations, pin violations) of check_antennas on the routed database, from the cells' LEF antenna
    areas and the technology LEF's ratios."""
    work = Path(work).resolve()
    script = work / "antennas.tcl"
    script.write_text(f"read_db {work / '6_final.odb'}\ncheck_antennas -verbose\nexit\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "antennas.txt").write_text(done.stdout)
    return parse_antennas(done.stdout, done.returncode, work / "antennas.txt")


def parse_antennas(text, status, where):
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"^\[INFO ANT-\d+\] Found (\d+) {kind} violations\.$", text, re.M)
        if status or len(found) != 1:
            raise UbchainError(f"block: check_antennas gave no single count of {kind} violations; see {where}")
        counts[kind] = int(found[0])
    return counts["net"], counts["pin"]


def block(name, out):
    if name not in BLOCKS:
        raise UbchainError(f"block: {name} is not a block of the library (blocks: {' '.join(BLOCKS)})")
    check_tools()
    out = Path(out)
    missing = [cell for cell in CELLS if not (out / "gds" / f"{cell}.gds").is_file()]
    if missing:
        print(f"block: {out} lacks {', '.join(missing)}, so they are built first", flush=True)
        build(missing, out)
    characterise(out)
    platform = write_platform(out)
    work = run_flow(name, out, platform)

    # a violation must stand in signoff/pending, and a row with none must go
    nets, pins = antennas(work)
    print(f"block: {name} antennas: {nets} net violations, {pins} pin violations (check_antennas on 6_final.odb)")
    error = pending.disagreement("brief:block:antenna", bool(nets or pins), pending.keys(),
                                 f"block: {name}'s antenna check")
    if error:
        raise UbchainError(error)
    print(f"block: {name} results in {work}: 6_final.gds, 6_final.odb, 6_final.v, 6_final.spef, flow.log")
    return work
