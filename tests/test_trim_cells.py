import pathlib
import re
import tomllib

import pytest

import read_decks
import trim_bench
from conftest import column_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]


def listed_cells():
    config = tomllib.loads((ROOT / "signoff" / "linebuf.toml").read_text())
    return {cell for bench in config["bench"] if bench["name"] == "trim" for cell in bench["cell"]}


def expanded(text):
    """The deck with the project's own included files typed in; the header and netlist are left out."""
    lines = []
    for line in text.splitlines():
        match = re.match(r'\.include "(.*)"', line)
        if match and pathlib.Path(match[1]).is_relative_to(ROOT):
            lines += expanded(pathlib.Path(match[1]).read_text()).splitlines()
        elif not match:
            lines.append(line)
    return "\n".join(lines)


def instantiated(text):
    """Subcircuits that the deck instantiates but does not define."""
    lines = [line.split("$")[0].split() for line in text.splitlines() if re.match(r"(?i)x\S+\s", line)]
    used = {words[-1] for words in lines if "=" not in words[-1]}
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    return used - defined


def decks(folder):
    netlist = column_netlist(folder)
    reads = trim_bench.schedule([7, 6, 0])
    return {"reduced": read_decks.deck("header", netlist, reads, "reduced"),
            "full": read_decks.deck("header", netlist, reads, "full"),
            "latch": trim_bench.latch_deck("header", netlist, 1e-9),
            "capacitance": read_decks.capacitance_deck("header", netlist),
            "trip": read_decks.trip_deck("header", netlist, 1.8)}


def test_trim_bench_lists_every_cell_its_decks_instantiate(tmp_path):
    listed = listed_cells()
    for name, text in decks(tmp_path).items():
        missing = instantiated(expanded(text)) - listed
        assert missing == set(), f"{name} deck"


def test_the_search_and_latch_decks_use_leaf_cells_only(tmp_path):
    for name in ("reduced", "latch"):
        text = decks(tmp_path)[name]
        assert "/column.spice" not in text
        assert " column\n" not in expanded(text)


def test_the_whole_column_comes_from_the_netlist(tmp_path):
    for text in decks(tmp_path).values():
        assert "/column.spice" not in text
    (tmp_path / "cells.spice").write_text(".subckt bitcell a b\n.ends\n")
    with pytest.raises(read_decks.BenchError, match="no column"):
        read_decks.deck("header", tmp_path / "cells.spice", trim_bench.schedule([1]), "full")


def test_the_check_sees_a_cell_missing_from_the_list(tmp_path):
    text = expanded(decks(tmp_path)["reduced"]) + "\nxextra a b sky130_fd_sc_hd__nor2_1\n"
    assert instantiated(text) - listed_cells() == {"sky130_fd_sc_hd__nor2_1"}
