import math

import numpy as np
import pytest

import read_decks
import trim_bench
from read_decks import BITS, PERIOD, BenchError
from test_read_decks import flat_column

VDD = 1.8
TRIP = 1.0
STEP = 5e-12


def bench_wave(reads, crossings, sae_delay=2.0e-9, wrong_bit=None):
    """A run of reads with each column's bitline crossing the trip point at crossings[read][column] after the edge."""
    stop = read_decks.read_edge(len(reads))
    time = np.arange(0, stop, STEP)
    wave = {"time": time}
    sae = np.zeros_like(time)
    rbl = {bit: np.full(time.shape, VDD) for bit in range(BITS)}
    rdata = {bit: np.zeros_like(time) for bit in range(BITS)}
    for index, (code, row, word) in enumerate(reads):
        edge = read_decks.read_edge(index)
        inside = (time >= edge) & (time < edge + PERIOD)
        rise = edge + sae_delay
        sae = np.where(inside & (time >= rise) & (time < rise + 1e-9), VDD, sae)
        for bit in range(BITS):
            level = VDD * (word >> bit & 1)
            if bit == wrong_bit and index == len(reads) - 1:
                level = VDD - level
            rdata[bit] = np.where(time >= edge + sae_delay + 0.2e-9, level, rdata[bit])
            if word >> bit & 1:
                moment = edge + crossings[index][bit]
                falling = np.clip(TRIP - (time - moment) / 100e-12 * (VDD - TRIP), 0, VDD)
                rbl[bit] = np.where(inside, np.minimum(falling, VDD), rbl[bit])
            else:
                rbl[bit] = np.where(inside, VDD, rbl[bit])
    wave["v(sae)"] = sae
    for bit in range(BITS):
        wave[f"v(rdata{bit})"] = rdata[bit]
        wave[f"v(xcolumn{bit}.rbl)"] = rbl[bit]
    return wave


def crossings_with(late_read, late_column, reads, late=1.5e-9):
    table = [[1.0e-9 + bit * 10e-12 for bit in range(BITS)] for _ in reads]
    table[late_read][late_column] = late
    return table


# SCHEDULE

def test_schedule_reads_ones_again_at_the_top_code():
    assert trim_bench.schedule([7, 6]) == [(7, 15, 0xFFFF), (7, 0, 0), (7, 15, 0xFFFF), (6, 15, 0xFFFF), (6, 0, 0)]


def test_sample_reads_its_code_after_the_code_above_as_the_search_does():
    assert trim_bench.sample_schedule(2) == [(3, 0, 0), (2, 15, 0xFFFF), (2, 0, 0)]
    search = trim_bench.schedule(range(7, -1, -1))
    at_two = search.index((2, 15, 0xFFFF))
    assert search[at_two - 1: at_two + 2] == trim_bench.sample_schedule(2)
    assert trim_bench.sample_schedule(7) == trim_bench.schedule([7])


# MARGIN AND LATEST CROSSING

def test_margin_is_sae_behind_the_latest_crossing_in_either_read():
    reads = trim_bench.schedule([2])
    for late_read in (0, 2):
        found = trim_bench.measure(bench_wave(reads, crossings_with(late_read, 7, reads)), reads, VDD, TRIP)[2]
        assert found["trip"] == pytest.approx(TRIP, abs=0.01)
        assert found["margin"] == pytest.approx(0.5e-9, abs=10e-12)
        assert found["latest"] == pytest.approx(1.5e-9, abs=10e-12)
        assert found["last_column"] == 7
        assert found["errors"] == 0


def test_latest_column_is_found_in_either_order():
    reads = trim_bench.schedule([2])
    for late, early in ((3, 12), (12, 3)):
        table = crossings_with(0, late, reads, late=1.6e-9)
        table[2][early] = 1.4e-9
        found = trim_bench.measure(bench_wave(reads, table), reads, VDD, TRIP)[2]
        assert found["last_column"] == late
        assert found["latest"] == pytest.approx(1.6e-9, abs=10e-12)


def test_each_column_crosses_its_own_trip_point():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 15, reads, late=1.15e-9))
    found = trim_bench.measure(wave, reads, VDD, TRIP)[2]
    assert found["last_column"] == 15
    # 0.2 V lower on a bitline falling 8 mV/ps crosses 25 ps later, behind column 15
    trips = [TRIP] * BITS
    trips[14] = TRIP - 0.2
    found = trim_bench.measure(wave, reads, VDD, None, trips)[2]
    assert found["last_column"] == 14
    assert found["latest"] == pytest.approx(1.165e-9, abs=6e-12)
    assert found["margin"] == pytest.approx(2.0e-9 - 1.165e-9, abs=6e-12)


def test_own_trip_points_must_cover_every_column():
    reads = trim_bench.schedule([2])
    with pytest.raises(BenchError, match="15 own trip points"):
        trim_bench.measure(bench_wave(reads, crossings_with(0, 3, reads)), reads, VDD, None, [TRIP] * 15)


def test_a_wrong_bit_fails_the_code():
    reads = trim_bench.schedule([2])
    found = trim_bench.measure(bench_wave(reads, crossings_with(0, 3, reads), wrong_bit=4), reads, VDD, TRIP)[2]
    assert found["errors"] > 0


def test_margin_goes_negative_when_sae_leads_the_bitline():
    reads = trim_bench.schedule([0])
    found = trim_bench.measure(bench_wave(reads, crossings_with(0, 3, reads), sae_delay=1.2e-9), reads, VDD, TRIP)[0]
    assert found["margin"] == pytest.approx(-0.3e-9, abs=10e-12)


def test_missing_sae_fails():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 3, reads))
    wave["v(sae)"] = np.where(wave["time"] < read_decks.read_edge(1), wave["v(sae)"], 0.0)
    with pytest.raises(BenchError, match="sae never rose"):
        trim_bench.measure(wave, reads, VDD, TRIP)


def test_missing_vector_fails():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 3, reads))
    del wave["v(xcolumn9.rbl)"]
    with pytest.raises(KeyError):
        trim_bench.measure(wave, reads, VDD, TRIP)


# DELTA

def test_delta_is_the_sample_crossing_later_than_the_mismatch_free_run():
    reads = trim_bench.schedule([3])
    nominal = trim_bench.measure(bench_wave(reads, crossings_with(0, 2, reads, late=1.30e-9)), reads, VDD, TRIP)[3]
    sample = trim_bench.measure(bench_wave(reads, crossings_with(2, 9, reads, late=1.42e-9)), reads, VDD, TRIP)[3]
    assert trim_bench.delta(sample, nominal) == pytest.approx(120e-12, abs=10e-12)
    assert trim_bench.delta(nominal, sample) == pytest.approx(-120e-12, abs=10e-12)


def test_delta_without_a_crossing_fails():
    with pytest.raises(BenchError, match="sample has no bitline crossing"):
        trim_bench.delta({"latest": -math.inf}, {"latest": 1e-9})
    with pytest.raises(BenchError, match="mismatch-free run has no bitline crossing"):
        trim_bench.delta({"latest": 1e-9}, {})


def write_run(folder, name, lines):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text("\n".join(lines) + "\n")


def test_deltas_are_taken_against_the_corner_reference(tmp_path):
    write_run(tmp_path, "fs_hot", ["reference_crossing_ps = 2000"])
    for number, latest in ((1, 2010), (2, 1990), (10, 2030)):
        write_run(tmp_path, f"fs_hot_sample_{number}", [f"latest_crossing_ps = {latest}"])
    found = trim_bench.deltas(tmp_path, "fs_hot")
    assert found == {1: pytest.approx(10), 2: pytest.approx(-10), 10: pytest.approx(30)}
    mean, sigma, target = trim_bench.three_sigma(found.values())
    assert (mean, sigma, target) == (pytest.approx(10), pytest.approx(20), pytest.approx(70))


def test_deltas_without_a_reference_or_enough_samples_fail(tmp_path):
    write_run(tmp_path, "ss_cold", ["sense_margin_ps = 600"])
    with pytest.raises(BenchError, match="no reference_crossing_ps"):
        trim_bench.deltas(tmp_path, "ss_cold")
    write_run(tmp_path, "fs_hot", ["reference_crossing_ps = 2000"])
    write_run(tmp_path, "fs_hot_sample_1", ["latest_crossing_ps = 2010"])
    with pytest.raises(BenchError, match="too few"):
        trim_bench.deltas(tmp_path, "fs_hot")
    write_run(tmp_path, "fs_hot_sample_2", ["default_margin_ps = 300"])
    with pytest.raises(BenchError, match="no latest_crossing_ps"):
        trim_bench.deltas(tmp_path, "fs_hot")


# M_F BISECTION

def counted(threshold):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= threshold
    return passes, calls


def test_bisection_finds_the_smallest_pass_within_one_step():
    for threshold in (123e-12, 517e-12, 2e-12):
        passes, calls = counted(threshold)
        found = trim_bench.bisect(passes, 0.0, 640e-12, 7)
        assert threshold <= found < threshold + 5e-12 + 1e-18
        assert len(calls) == 9


def test_bisection_with_a_passing_low_end_fails():
    passes, _ = counted(-1.0)
    with pytest.raises(BenchError, match="low end"):
        trim_bench.bisect(passes, 0.0, 640e-12, 7)


def test_bisection_with_a_failing_high_end_fails():
    passes, _ = counted(700e-12)
    with pytest.raises(BenchError, match="high end"):
        trim_bench.bisect(passes, 0.0, 640e-12, 7)


def test_bisection_of_a_swapped_rule_fails():
    with pytest.raises(BenchError):
        trim_bench.bisect(lambda value: value < 300e-12, 0.0, 640e-12, 7)


def latch_wave(crossing, sae_rise, latched, start_q=0.0, extra_sae=None):
    time = np.arange(0, trim_bench.MF_WORDLINE + 4e-9, STEP)
    rbl = np.clip(VDD - (time - (crossing - 50e-12)) / 100e-12 * (VDD - TRIP) * 2, 0, VDD)
    rbl = np.where(time < crossing - 50e-12, VDD, rbl)
    sae = np.where((time >= 0.2e-9) & (time < 0.6e-9), VDD, 0.0)
    sae = np.where(time >= sae_rise, VDD, sae)
    if extra_sae:
        sae = np.where((time >= extra_sae) & (time < extra_sae + 0.1e-9), VDD, sae)
    q = np.where(time >= sae_rise + 0.1e-9, VDD if latched else 0.0, start_q)
    return {"time": time, "v(xcolumn.rbl)": rbl, "v(sae)": sae, "v(q)": q}


def test_latch_run_gives_sae_behind_the_crossing():
    crossing = trim_bench.MF_WORDLINE + 0.4e-9
    right, margin = trim_bench.latch_result(latch_wave(crossing, crossing + 0.23e-9, True), VDD, TRIP, 0.0)
    assert right and margin == pytest.approx(0.23e-9, abs=6e-12)
    right, margin = trim_bench.latch_result(latch_wave(crossing, crossing - 0.1e-9, False), VDD, TRIP, 0.0)
    assert not right and margin == pytest.approx(-0.1e-9, abs=6e-12)


def test_latch_run_that_held_a_one_before_the_read_fails():
    crossing = trim_bench.MF_WORDLINE + 0.4e-9
    with pytest.raises(BenchError, match="did not hold a zero"):
        trim_bench.latch_result(latch_wave(crossing, crossing + 0.2e-9, True, start_q=VDD), VDD, TRIP, 0.0)


def test_latch_run_with_two_sae_edges_fails():
    crossing = trim_bench.MF_WORDLINE + 0.4e-9
    wave = latch_wave(crossing, crossing + 0.5e-9, True, extra_sae=crossing + 0.1e-9)
    with pytest.raises(BenchError, match="rose 2 times"):
        trim_bench.latch_result(wave, VDD, TRIP, 0.0)


# FULL AGAINST REDUCED

def write_runs(folder, corner, first_fail, code, margin):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(f"trip_point_mv = 900\nfirst_fail_code = {first_fail}\ntrim_code = {code}\nsense_margin_ps = {margin}\n")


def test_comparison_passes_close_decks_and_fails_a_far_margin(tmp_path):
    write_runs(tmp_path / "full", "tt", 1, 3, 400.0)
    write_runs(tmp_path / "reduced", "tt", 1, 3, 415.0)
    assert trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["tt"]) == []
    write_runs(tmp_path / "full", "ss_cold", 0, 2, 400.0)
    write_runs(tmp_path / "reduced", "ss_cold", 0, 2, 375.0)
    assert len(trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["ss_cold"])) == 1
    assert len(trim_bench.compare(tmp_path / "reduced", tmp_path / "full", ["ss_cold"])) == 1


def test_comparison_fails_a_different_first_failing_code(tmp_path):
    write_runs(tmp_path / "full", "tt", 1, 3, 400.0)
    write_runs(tmp_path / "reduced", "tt", 0, 2, 400.0)
    assert "first failing code" in trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["tt"])[0]


def test_comparison_with_a_missing_or_garbled_run_fails(tmp_path):
    write_runs(tmp_path / "full", "tt", 1, 3, 400.0)
    with pytest.raises(BenchError, match="no bench output"):
        trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["tt"])
    (tmp_path / "reduced" / "tt").mkdir(parents=True)
    (tmp_path / "reduced" / "tt" / "command.log").write_text("first_fail_code = 1\ntrim_code = 3\n")
    with pytest.raises(BenchError, match="printed no sense_margin_ps"):
        trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["tt"])
    (tmp_path / "reduced" / "tt" / "command.log").write_text("first_fail_code = 1\ntrim_code = 3\nsense_margin_ps = x1\n")
    with pytest.raises(BenchError, match="not a number"):
        trim_bench.compare(tmp_path / "full", tmp_path / "reduced", ["tt"])


def test_latch_deck_lumps_the_idle_columns_when_given_their_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_column())
    whole = trim_bench.latch_deck("header.spice", netlist, 0.5e-9)
    lumped = trim_bench.latch_deck("header.spice", netlist, 0.5e-9, {"sae": 2.5e-15, "rpre_b": 2e-15, "rwl15": 3e-15})
    assert whole.count("\nxidle") == 15 and "cidle_" not in whole
    assert "xidle" not in lumped
    assert "cidle_sae sae 0 37.5f" in lumped and "cidle_rpre_b rpre_b 0 30f" in lumped


def test_unknown_idle_columns_fail(tmp_path):
    with pytest.raises(BenchError, match="neither lumped nor whole"):
        trim_bench.smallest_margin(tmp_path, "header.spice", "cells.spice", 1.8, 1.0, idle="half")


# READ BITLINE COUPLING

def test_coupling_sums_both_terminal_orders_and_ignores_other_nets():
    text = "\n".join([".subckt column wbl wblb rbl vdd vss", "Cw46 rbl wbl 2.17868e-15", "Cw47 wblb rbl 3.0f",
                      "Cw48 WBLB RBL 0.5f", "Cw1 d rbl 4.5e-17", "Cw9 rbl vss 9f", "R1 rbl wbl 10", ".ends column", ""])
    found = trim_bench.coupling(text)
    assert found["wbl"] == pytest.approx(2.17868e-15)
    assert found["wblb"] == pytest.approx(3.5e-15)


def test_coupling_fails_without_a_column_or_on_a_garbled_value():
    with pytest.raises(BenchError):
        trim_bench.coupling(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(BenchError):
        trim_bench.coupling(".subckt column rbl wbl\nC1 rbl wbl lots\n.ends column\n")
