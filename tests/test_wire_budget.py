import pathlib

import pytest

import wire_budget
from wire_budget import BudgetError

LIBERTY = (pathlib.Path(__file__).parent / "cases" / "wire_budget" / "cells.lib").read_text()
PARAMETERS = (".param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.019}\n"
              ".param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*-0.007}\n")


# LIBERTY

def test_slope_takes_the_larger_of_rise_and_fall_in_either_order():
    # at the fast edge rise grows 2 ps/fF and fall 1 ps/fF; at the slow edge fall grows 4 ps/fF and rise 2 ps/fF
    assert wire_budget.slope_ps_per_ff(LIBERTY, "test_inv", "Y", 0.01, 5.0) == pytest.approx(2.0)
    assert wire_budget.slope_ps_per_ff(LIBERTY, "test_inv", "Y", 0.2, 5.0) == pytest.approx(4.0)


def test_slope_takes_the_table_span_around_the_load():
    assert wire_budget.slope_ps_per_ff(LIBERTY, "test_inv", "Y", 0.01, 30.0) == pytest.approx(2.0)
    assert wire_budget.slope_ps_per_ff(LIBERTY, "test_inv", "Y", 0.2, 30.0) == pytest.approx(2.0)


def test_pin_capacitance_in_femtofarads():
    assert wire_budget.pin_capacitance_ff(LIBERTY, "test_inv", "A") == pytest.approx(4.0)


def test_a_missing_cell_pin_or_a_short_table_fails():
    with pytest.raises(BudgetError):
        wire_budget.slope_ps_per_ff(LIBERTY, "test_nand", "Y", 0.01, 5.0)
    with pytest.raises(BudgetError):
        wire_budget.pin_capacitance_ff(LIBERTY, "test_inv", "B")
    short = LIBERTY.replace('"0.3000000000, 0.3200000000, 0.4000000000"', '"0.3000000000"')
    with pytest.raises(BudgetError):
        wire_budget.slope_ps_per_ff(short, "test_inv", "Y", 0.01, 5.0)


# SHEET RESISTANCE

def test_sheet_resistance_at_the_corner_in_either_direction():
    assert wire_budget.sheet_resistance(PARAMETERS, "m1") == pytest.approx(0.143)
    assert wire_budget.sheet_resistance(PARAMETERS, "m3") == pytest.approx(0.039)
    with pytest.raises(BudgetError):
        wire_budget.sheet_resistance(PARAMETERS, "m2")


# TOTALS

def test_the_guard_loses_data_delay_and_gains_replica_delay():
    rows = [{"path": "data", "ss_cold": {"driver_ps": 10.0, "wire_ps": 1.0}},
            {"path": "replica", "ss_cold": {"driver_ps": 4.0, "wire_ps": 0.5}},
            {"path": "write", "ss_cold": {"driver_ps": 50.0, "wire_ps": 5.0}}]
    assert wire_budget.totals(rows, "ss_cold") == {"guard": pytest.approx(-6.5), "access": pytest.approx(4.5)}
