import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "production")]


def column_netlist(folder):
    """The schematic column with the dummy register's cell, as a read deck's netlist."""
    path = folder / "cells.spice"
    path.write_text((ROOT / "spice" / "column.spice").read_text()
                    + (ROOT / "tests" / "cases" / "trim" / "dfxtp_2_slave.spice").read_text())
    return path
