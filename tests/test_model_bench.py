import pytest

import model_bench
import read_decks
from conftest import column_netlist
from read_decks import BenchError


def test_fit_line_recovers_a_known_step():
    points = [(code, 0.9e-9 + code * 0.14e-9) for code in range(8)]
    base, step, residual = model_bench.fit_line(points)
    assert base == pytest.approx(0.9e-9)
    assert step == pytest.approx(0.14e-9)
    assert residual == pytest.approx(0, abs=1e-15)


def test_fit_line_needs_two_distinct_codes():
    with pytest.raises(BenchError):
        model_bench.fit_line([(3, 1e-9)])
    with pytest.raises(BenchError):
        model_bench.fit_line([(3, 1e-9), (3, 2e-9)])


def test_constant_current_gives_c_dv_over_i():
    # 0.8 V at 40 uA sunk takes 20 ns per nF, so 35 fF falls in 0.7 ns
    voltage = [1.8 - 0.01 * step for step in range(81)]
    current = [-40e-6] * len(voltage)
    assert 35e-15 * model_bench.bitline_time_per_farad(voltage, current) == pytest.approx(0.7e-9)


def test_slower_current_at_one_end_takes_longer_in_either_sweep_order():
    voltage = [1.0 + 0.1 * step for step in range(9)]
    current = [-(20e-6 + 5e-6 * step) for step in range(9)]
    forward = model_bench.bitline_time_per_farad(voltage, current)
    backward = model_bench.bitline_time_per_farad(voltage[::-1], current[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 0.8 / 60e-6 and forward < 0.8 / 20e-6


def test_a_keeper_that_wins_fails():
    with pytest.raises(BenchError):
        model_bench.bitline_time_per_farad([1.0, 1.1, 1.2], [-1e-6, 2e-7, -1e-6])


def test_half_current_voltage_interpolates():
    wordline = [0.0, 0.5, 1.0, 1.5]
    current = [0.0, -10e-6, -30e-6, -40e-6]  # sunk, so negative
    assert model_bench.half_current_voltage(wordline, current) == pytest.approx(0.75)


def test_half_current_voltage_needs_a_current():
    with pytest.raises(BenchError):
        model_bench.half_current_voltage([0.0, 1.0], [0.0, 1e-6])


def reads(correct, margin_ps, access_ns):
    model = {"correct": correct[0], "sense_margin_ns": margin_ps[0] / 1e3, "crossing_ns": 1.6, "read_access_ns": access_ns[0]}
    transistors = {"correct": correct[1], "sense_margin": margin_ps[1] / 1e12, "crossing": 1.6e-9,
                   "read_access": access_ns[1] / 1e9}
    return model, transistors


def test_agreement_gives_the_error_against_the_transistors():
    figures, reason = model_bench.agreement(*reads((True, True), (240, 250), (2.2, 2.0)))
    figures = dict(figures)
    assert reason is None
    assert figures["read_access_signed_error_pct"] == pytest.approx(10.0)
    assert figures["read_access_error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("correct", [(True, False), (False, True), (False, False)])
def test_a_wrong_read_on_either_side_leaves_the_error_unprinted(correct):
    figures, reason = model_bench.agreement(*reads(correct, (177, 128), (2.2, 2.0)))
    names = dict(figures)
    assert "read_access_error_pct" not in names
    assert names["model_read_correct"] == int(correct[0])
    assert names["transistor_read_correct"] == int(correct[1])
    assert "read wrong at the default code" in reason


def test_port_deck_times_each_code_at_both_rows_after_a_warm_up_read(tmp_path):
    loads = {"rwl15": 3e-15, "sae": 2.5e-15, "rpre_b": 2e-15}
    text, timed = model_bench.port_deck("header", column_netlist(tmp_path), loads)
    assert [read for read, _ in timed] == [(code, row) for code in model_bench.CODES for row in (15, 0)]
    assert timed[0][1] == pytest.approx(read_decks.read_edge(1))
    assert "\n.option trtol=1 bypass=1\n" in text and ".ic v(xread.toggle)=0" in text


def test_committed_agreement_compares_the_committed_model_with_the_transistors():
    model, transistors = reads((True, True), (240, 250), (1.8, 2.0))
    figures, reason = model_bench.committed_agreement(model, transistors)
    figures = dict(figures)
    assert reason is None
    assert figures["committed_model_signed_error_pct"] == pytest.approx(-10.0)
    assert figures["committed_model_error_pct"] == pytest.approx(10.0)


def test_committed_parameter_files_hold_every_parameter():
    for path in sorted(model_bench.COMMITTED.glob("*.args")):
        assert len(model_bench.committed_arguments(path)) == len(model_bench.PARAMETERS)


def test_a_parameter_file_missing_a_parameter_is_refused(tmp_path):
    path = tmp_path / "tt.args"
    path.write_text("\n".join(model_bench.committed_arguments(model_bench.COMMITTED / "tt.args")[:-1]) + "\n")
    with pytest.raises(BenchError, match="does not hold"):
        model_bench.committed_arguments(path)
