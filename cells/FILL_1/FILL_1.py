from pathlib import Path

from ubchain.layout import Cell, read_cdl


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "FILL_1")
    cell = Cell("FILL_1", 1, table)
    cell.frame()
    cell.implants()
    cell.pins(schematic)
    return cell
