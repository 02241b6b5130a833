import numpy as np
import pytest

import trim_bench
from trim_bench import BITS, PERIOD, BenchError

VDD = 1.8
TRIP = 1.0
STEP = 5e-12


def edge_wave(time, moment, rising):
    return np.where(time >= moment, VDD, 0.0) if rising else np.where(time >= moment, 0.0, VDD)


def bench_wave(reads, crossings, sae_delay=2.0e-9, wrong_bit=None):
    """A run of reads with each column's bitline crossing the trip point at crossings[read][column] after the edge."""
    stop = (len(reads) + 3) * PERIOD
    time = np.arange(0, stop, STEP)
    wave = {"time": time, "v(trip_in)": VDD * (1 - time / stop)}
    wave["v(trip_out)"] = np.where(wave["v(trip_in)"] < TRIP, VDD, 0.0)
    sae = np.zeros_like(time)
    rbl = {bit: np.full(time.shape, VDD) for bit in range(BITS)}
    rdata = {bit: np.zeros_like(time) for bit in range(BITS)}
    for index, (code, row, word) in enumerate(reads):
        edge = (index + 2) * PERIOD
        inside = (time >= edge) & (time < edge + PERIOD)
        sae = np.where(inside & (time >= edge + sae_delay) & (time < edge + sae_delay + 1e-9), VDD, sae)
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


def crossings_with(late_read, late_column, reads):
    table = [[1.0e-9 + bit * 10e-12 for bit in range(BITS)] for _ in reads]
    table[late_read][late_column] = 1.5e-9
    return table


def test_schedule_reads_ones_again_at_the_top_code():
    assert trim_bench.schedule([7, 6]) == [(7, 15, 0xFFFF), (7, 0, 0), (7, 15, 0xFFFF), (6, 15, 0xFFFF), (6, 0, 0)]


def test_margin_is_sae_behind_the_latest_crossing_in_either_read():
    reads = trim_bench.schedule([2])
    for late_read in (0, 2):
        found = trim_bench.measure(bench_wave(reads, crossings_with(late_read, 7, reads)), reads, VDD)[2]
        assert found["trip"] == pytest.approx(TRIP, abs=0.01)
        assert found["margin"] == pytest.approx(0.5e-9, abs=10e-12)
        assert found["last_column"] == 7
        assert found["correct"]


def test_a_wrong_bit_fails_the_code():
    reads = trim_bench.schedule([2])
    found = trim_bench.measure(bench_wave(reads, crossings_with(0, 3, reads), wrong_bit=4), reads, VDD)[2]
    assert not found["correct"]


def test_margin_goes_negative_when_sae_leads_the_bitline():
    reads = trim_bench.schedule([0])
    found = trim_bench.measure(bench_wave(reads, crossings_with(0, 3, reads), sae_delay=1.2e-9), reads, VDD)[0]
    assert found["margin"] == pytest.approx(-0.3e-9, abs=10e-12)


def test_missing_sae_fails():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 3, reads))
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="sae never rose"):
        trim_bench.measure(wave, reads, VDD)


def test_trip_stage_that_switches_twice_fails():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 3, reads))
    wave["v(trip_out)"][len(wave["time"]) // 10: len(wave["time"]) // 10 + 100] = VDD
    with pytest.raises(BenchError, match="switched"):
        trim_bench.measure(wave, reads, VDD)


def test_missing_vector_fails():
    reads = trim_bench.schedule([2])
    wave = bench_wave(reads, crossings_with(0, 3, reads))
    del wave["v(xcolumn9.rbl)"]
    with pytest.raises(KeyError):
        trim_bench.measure(wave, reads, VDD)
