import importlib.util
import time
from pathlib import Path

from ubchain import ROOT, UbchainError
from ubchain.layout import Template, load_rules
from ubchain.lef import write_lef, write_site

# library order; TAP and FILL_1 are built with every request
CELLS = ["INV_1", "CARRYN_1", "INCB_1", "PRIOB_1", "GPC_1", "CARRYN_2", "INV_4", "TIEHL", "BUF_2", "TAP", "FILL_1"]
ALWAYS = ["TAP", "FILL_1"]


def generator(name):
    path = ROOT / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"ubchain_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(names, out, everything=False, rule_files=None, template_file=None):
    names = list(CELLS) if everything else list(dict.fromkeys(names))
    if not names:
        raise UbchainError("build: name the cells, or give --all")
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise UbchainError(f"build: {', '.join(unknown)} is not a library cell "
                           f"(cells: {' '.join(CELLS)})")
    names += [name for name in ALWAYS if name not in names]
    names.sort(key=CELLS.index)

    table = load_rules(rule_files, template_file)
    template = Template(table)
    out = Path(out)
    write_site(out / "site" / f"{template.site_name}.lef", template.site_name,
               template.site, template.height)
    for name in names:
        start = time.monotonic()
        cell = generator(name).generate(table)
        gds = cell.write(out / "gds" / f"{name}.gds")
        write_lef(gds, ROOT / "cells" / name / f"{name}.cdl", out / "lef" / f"{name}.lef",
                  template.site_name, template.height)
        print(f"build: {name:<9} {cell.sites:>2} sites  {cell.width * template.height:7.4f} um2"
              f"  {time.monotonic() - start:.1f} s")
