import pathlib

import pytest

import macro_area

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "macro_area"
SPICE = sorted((CASE / "spice").glob("*.spice"))
LAYOUTS = {"column": CASE / "layout" / "column.mag"}
INV_1 = 1.38 * 2.72
NAND2_1 = 1.84 * 2.72
COLUMN = 2.0 * 7.0  # paint 0..400 by 0..1000, a mirrored bitcell reaching 1400, at 0.005 um a unit


def rows_by_block(lef=CASE / "cells.lef", spice=SPICE):
    return {row[0]: row for row in macro_area.area_table(spice, "linebuf", lef, LAYOUTS)}


def test_known_counts_times_known_sizes():
    rows = rows_by_block()
    assert rows["logic"][1] == 1
    assert rows["logic"][3] == pytest.approx(3 * INV_1 + 2 * NAND2_1)
    assert rows["column"][1:3] == (2, "drawn")
    assert rows["column"][4] == pytest.approx(2 * COLUMN)
    assert rows["replica_column"][3] == pytest.approx(COLUMN + INV_1)
    assert sum(row[4] for row in rows.values()) == pytest.approx(3 * INV_1 + 2 * NAND2_1 + 3 * COLUMN + INV_1)


def test_drawn_box_and_pitch():
    column = macro_area.mag_cell(LAYOUTS["column"])
    assert column["width"] == pytest.approx(2.0)
    assert column["height"] == pytest.approx(7.0)
    assert macro_area.cell_pitch(column, "bitcell") == pytest.approx((2.0, 1.0, 2))


def test_missing_lef_entry_fails():
    with pytest.raises(macro_area.AreaError, match="nand2_1 in logic has no SIZE"):
        rows_by_block(lef=CASE / "cells_without_nand2.lef")


def test_garbled_lef_fails():
    with pytest.raises(macro_area.AreaError, match="not a SIZE line"):
        macro_area.lef_sizes(CASE / "garbled.lef")


def test_leaf_cell_outside_a_drawn_block_fails():
    with pytest.raises(macro_area.AreaError, match="replica_cell"):
        rows_by_block(spice=[CASE / "stray_leaf.sp"])


def test_unknown_kit_fails():
    with pytest.raises(macro_area.AreaError, match="nokit"):
        macro_area.mag_cell(CASE / "nokit.mag")


def test_command_prints_the_total(capsys):
    code = macro_area.main(["macro_area.py", "--layout", str(CASE / "layout"), "--spice", str(CASE / "spice"),
                            "--lef", str(CASE / "cells.lef"), "--drawn", "column"])
    printed = capsys.readouterr().out
    assert code == 0
    assert f"| total | | | | {3 * INV_1 + 2 * NAND2_1 + 3 * COLUMN + INV_1:.1f} |" in printed


def test_command_without_layout_fails(tmp_path, capsys):
    code = macro_area.main(["macro_area.py", "--layout", str(tmp_path), "--spice", str(CASE / "spice"),
                            "--lef", str(CASE / "cells.lef")])
    assert code == 1
    assert "column.mag" in capsys.readouterr().err
