import pathlib

import pytest

import guard_bench
from read_decks import BITS, BenchError
from test_trim_bench import bench_wave, crossings_with

M_F = 130e-12


def run_corner(monkeypatch, capsys, wave):
    monkeypatch.setattr(guard_bench, "trip_point", lambda *arguments: 1.0)
    monkeypatch.setattr(guard_bench, "deck", lambda *arguments: "")
    monkeypatch.setattr(guard_bench, "simulate", lambda *arguments: "")
    monkeypatch.setattr(guard_bench.waves, "read", lambda path: wave)
    monkeypatch.setattr(guard_bench.trim_bench, "smallest_margin", lambda *arguments, **keywords: M_F)
    guard_bench.corner_run(pathlib.Path("run"), None, None, 1.8)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# READS

def test_the_read_of_ones_at_the_default_code_follows_zeros_at_the_code_above():
    assert guard_bench.READS == [(3, 0, 0), (2, 15, 0xFFFF)]


# GUARD

def test_guard_is_the_margin_behind_the_latest_column_less_m_f(monkeypatch, capsys):
    wave = bench_wave(guard_bench.READS, crossings_with(1, 11, guard_bench.READS, late=1.6e-9))
    printed = run_corner(monkeypatch, capsys, wave)
    assert printed["last_column"] == "11"
    assert float(printed["default_margin_ps"]) == pytest.approx(400, abs=6)
    assert float(printed["default_guard_ps"]) == pytest.approx(270, abs=6)
    assert printed["default_code_errors"] == "0"


def test_a_wrong_read_gives_no_guard(monkeypatch, capsys):
    wave = bench_wave(guard_bench.READS, crossings_with(1, 3, guard_bench.READS), wrong_bit=BITS - 1)
    with pytest.raises(BenchError):
        run_corner(monkeypatch, capsys, wave)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["default_code_errors"] == "1"
    assert "default_guard_ps" not in printed


# GUARD OVER THE CORNERS

def test_guards_and_their_spread_in_either_order(tmp_path):
    for corner, guard in (("tt", "154.2"), ("fs_hot", "98.5"), ("sf_cold", "365.0")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(f"trim_code = 4\ndefault_guard_ps = {guard}\n")
    for corners in (["tt", "fs_hot", "sf_cold"], ["sf_cold", "tt", "fs_hot"]):
        found, spread = guard_bench.guards(tmp_path, corners)
        assert found["fs_hot"] == pytest.approx(98.5)
        assert spread == pytest.approx(266.5)


def test_guards_fail_on_a_missing_figure_or_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("trim_code = 4\n")
    with pytest.raises(BenchError):
        guard_bench.guards(tmp_path, ["tt"])
    with pytest.raises(BenchError):
        guard_bench.guards(tmp_path, ["ss_cold"])
