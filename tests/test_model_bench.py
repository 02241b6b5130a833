import pytest

import model_bench
from trim_bench import BenchError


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
