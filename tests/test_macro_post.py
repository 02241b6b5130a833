import numpy as np
import pytest

import macro_post
import waves
from macro_pattern import BITS, FIRST_EDGE, PERIOD, WORDS, Cycle

VDD = 1.8
STEP = 10e-12


def timeline(cycles):
    return np.arange(0, FIRST_EDGE + cycles * PERIOD + PERIOD, STEP)


def clock(time):
    phase = (time - FIRST_EDGE) % PERIOD
    return np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)


def ramp(time, moment, rising, width=50e-12):
    """A full-swing edge centred on moment."""
    share = np.clip((time - moment) / width + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def rdata_wave(time, words, moments):
    """rdata bits that move to each word at its moment, starting from the first word."""
    wave = {"time": time, "v(clk)": clock(time)}
    for bit in range(BITS):
        level = np.full(time.shape, VDD * (words[0] >> bit & 1))
        for word, previous, moment in zip(words[1:], words[:-1], moments[1:]):
            if word >> bit & 1 != previous >> bit & 1:
                level = np.where(time >= moment - 50e-12, ramp(time, moment, bool(word >> bit & 1)), level)
        wave[f"v(rdata{bit})"] = level
    return wave


def reads(*words):
    return [Cycle(index, read_row=index % WORDS, expected=word) for index, word in enumerate(words)]


# READ ACCESS

def test_access_is_clock_to_last_correct_crossing():
    steps = reads(0x0000, 0xFFFF)
    time = timeline(2)
    wave = rdata_wave(time, [0x0000, 0xFFFF], [0, steps[1].edge + 1.5e-9])
    edges = macro_post.clock_edges(wave, steps, VDD)
    assert macro_post.read_access(wave, steps, edges, VDD) == pytest.approx(1.5e-9, abs=5e-12)


def test_access_takes_the_worst_read_in_either_order():
    time = timeline(3)
    for late, early in ((2.5e-9, 1.0e-9), (1.0e-9, 2.5e-9)):
        steps = reads(0x0000, 0xFFFF, 0x0000)
        wave = rdata_wave(time, [0x0000, 0xFFFF, 0x0000], [0, steps[1].edge + late, steps[2].edge + early])
        edges = macro_post.clock_edges(wave, steps, VDD)
        assert macro_post.read_access(wave, steps, edges, VDD) == pytest.approx(2.5e-9, abs=5e-12)


def test_access_ignores_a_crossing_the_wrong_way():
    steps = reads(0x0000, 0xFFFF)
    time = timeline(2)
    wave = rdata_wave(time, [0x0000, 0xFFFF], [0, steps[1].edge + 1.0e-9])
    wave["v(rdata3)"] = ramp(time, steps[1].edge + 3.0e-9, rising=False)  # high too early, then falls the wrong way
    edges = macro_post.clock_edges(wave, steps, VDD)
    assert macro_post.read_access(wave, steps, edges, VDD) == pytest.approx(1.0e-9, abs=5e-12)


# READ PATH

def read_path_wave(time, steps, delays):
    """Enable, far wordline and sae each rising at its own delay after every read's edge."""
    wave = {"time": time}
    for name, net in (("enable", "v(xdut.ren_en)"), ("sae", "v(xdut.sae)")):
        wave[net] = sum(np.where((time > step.edge + delay[name]) & (time < step.edge + 6e-9), VDD, 0.0)
                        for step, delay in zip(steps, delays))
    for row in range(WORDS):
        wave[f"v(xdut.rwl{row})"] = np.zeros_like(time)
    for step, delay in zip(steps, delays):
        inside = (time > step.edge + delay["wordline"]) & (time < step.edge + 6e-9)
        wave[f"v(xdut.rwl{step.read_row})"] = np.where(inside, VDD, wave[f"v(xdut.rwl{step.read_row})"])
    return wave


def test_read_path_takes_the_latest_of_each_step_in_either_order():
    time = timeline(2)
    early = {"enable": 0.8e-9, "wordline": 1.3e-9, "sae": 2.1e-9}
    late = {"enable": 1.1e-9, "wordline": 1.9e-9, "sae": 2.6e-9}
    for delays in ((early, late), (late, early)):
        steps = reads(0x0000, 0xFFFF)
        wave = read_path_wave(time, steps, delays)
        found = macro_post.read_path(wave, steps, [step.edge for step in steps], VDD)
        assert found["read_enable_ns"] == pytest.approx(1.1, abs=0.02)
        assert found["read_wordline_ns"] == pytest.approx(1.9, abs=0.02)
        assert found["read_sae_ns"] == pytest.approx(2.6, abs=0.02)


def test_read_path_fails_when_sae_never_rises():
    time = timeline(2)
    steps = reads(0x0000, 0xFFFF)
    delays = [{"enable": 0.8e-9, "wordline": 1.3e-9, "sae": 2.1e-9}] * 2
    wave = read_path_wave(time, steps, delays)
    wave["v(xdut.sae)"] = np.where(time < steps[1].edge, wave["v(xdut.sae)"], 0.0)
    with pytest.raises(waves.WaveError, match="cycle 1"):
        macro_post.read_path(wave, steps, [step.edge for step in steps], VDD)


# ERRORS

def test_errors_count_each_wrong_bit():
    steps = reads(0x0000, 0xFFFF)
    time = timeline(2)
    wave = rdata_wave(time, [0x0000, 0xFFFF], [0, steps[1].edge + 1.0e-9])
    assert macro_post.rdata_errors(wave, steps, VDD) == 0
    wave["v(rdata5)"] = np.zeros_like(time)
    wave["v(rdata9)"] = np.zeros_like(time)
    assert macro_post.rdata_errors(wave, steps, VDD) == 2


def test_errors_judge_the_hold_through_an_idle_cycle():
    steps = reads(0xFFFF) + [Cycle(1, expected=0xFFFF)]
    time = timeline(2)
    wave = rdata_wave(time, [0xFFFF], [0])
    wave["v(rdata0)"] = np.where(time < steps[1].edge + 2e-9, VDD, 0.0)
    assert macro_post.rdata_errors(wave, steps, VDD) == 1


# CONTROL TIMING

def test_gap_between_falling_edges_is_the_smallest():
    steps = [Cycle(0, write_row=3), Cycle(1, write_row=4)]
    time = timeline(2)
    wave = {"time": time, "v(clk)": clock(time)}
    wave["v(a)"] = sum(np.where((time > step.edge) & (time < step.edge + 3e-9), VDD, 0.0) for step in steps)
    gaps = [0.4e-9, 0.2e-9]
    wave["v(b)"] = sum(np.where((time > step.edge) & (time < step.edge + 3e-9 + gap), VDD, 0.0) for step, gap in zip(steps, gaps))
    edges = macro_post.clock_edges(wave, steps, VDD)
    found = macro_post.falling_gap(wave, steps, edges, VDD, lambda step: "v(a)", lambda step: "v(b)", lambda step: True)
    assert found == pytest.approx(0.2e-9, abs=2 * STEP)
    wave["v(a)"], wave["v(b)"] = wave["v(b)"], wave["v(a)"]
    found = macro_post.falling_gap(wave, steps, edges, VDD, lambda step: "v(a)", lambda step: "v(b)", lambda step: True)
    assert found == pytest.approx(-0.4e-9, abs=2 * STEP)


def test_unselected_wordline_peak_skips_the_selected_row():
    steps = [Cycle(0), Cycle(1, write_row=2, read_row=7)]
    time = timeline(2)
    wave = {"time": time}
    for stem in ("wwl", "rwl"):
        for row in range(WORDS):
            wave[f"v(xdut.{stem}{row})"] = np.zeros_like(time)
    wave["v(xdut.wwl2)"] = np.full(time.shape, VDD)
    wave["v(xdut.rwl7)"] = np.full(time.shape, VDD)
    wave["v(xdut.rwl3)"][np.searchsorted(time, steps[1].edge + 5e-9)] = 0.25
    edges = [step.edge for step in steps]
    assert macro_post.unselected_wordline_peak(wave, steps, edges) == pytest.approx(0.25)


def test_unselected_wordline_peak_leaves_out_the_power_up_cycle():
    steps = [Cycle(0), Cycle(1)]
    time = timeline(2)
    wave = {"time": time}
    for stem in ("wwl", "rwl"):
        for row in range(WORDS):
            wave[f"v(xdut.{stem}{row})"] = np.zeros_like(time)
    wave["v(xdut.rwl0)"][np.searchsorted(time, steps[0].edge + 5e-9)] = VDD
    wave["v(xdut.rwl5)"][np.searchsorted(time, steps[1].edge + 5e-9)] = 0.1
    edges = [step.edge for step in steps]
    assert macro_post.unselected_wordline_peak(wave, steps, edges) == pytest.approx(0.1)


def test_missing_clock_edge_fails():
    steps = reads(0x0000, 0xFFFF)
    time = timeline(2)
    wave = rdata_wave(time, [0x0000, 0xFFFF], [0, steps[1].edge + 1.0e-9])
    wave["v(clk)"] = np.where(time < steps[1].edge - 1e-9, wave["v(clk)"], 0.0)
    with pytest.raises(waves.WaveError, match="cycle 1"):
        macro_post.clock_edges(wave, steps, VDD)


# INPUT FILES

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert macro_post.main() == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "macro.dat").write_text(" time v(clk)\n 0 0\n 1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert macro_post.main() == 1
    assert "=" not in capsys.readouterr().out


def test_file_without_a_needed_vector_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "macro.dat").write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert macro_post.main() == 1
    assert "=" not in capsys.readouterr().out


# WRITE BITLINES AND POWER

def write_wave(time, step, dip_column, dip_volts, dip_moment):
    wave = {"time": time}
    pulse = (time > step.edge + 1e-9) & (time < step.edge + 3e-9)
    for row in range(WORDS):
        wave[f"v(xdut.wwl{row})"] = np.where(pulse, VDD, 0.0) if row == step.write_row else np.zeros_like(time)
    for bit in range(BITS):
        one = step.write_data >> bit & 1
        high, low = ("wbl", "wblb") if one else ("wblb", "wbl")
        wave[f"v(xdut.xcolumn{bit}.{low})"] = np.where(pulse, 0.0, VDD)
        level = np.full(time.shape, VDD)
        if bit == dip_column:
            level[np.searchsorted(time, dip_moment)] = dip_volts
        wave[f"v(xdut.xcolumn{bit}.{high})"] = level
    return wave


def test_high_bitline_follows_the_written_data():
    step = Cycle(0, write_row=5, write_data=0x00F0)
    time = timeline(1)
    wave = write_wave(time, step, dip_column=4, dip_volts=1.1, dip_moment=step.edge + 2e-9)
    assert macro_post.lowest_high_write_bitline(wave, [step], VDD) == pytest.approx(1.1)


def test_high_bitline_dip_outside_the_wordline_pulse_is_not_counted():
    step = Cycle(0, write_row=5, write_data=0x00F0)
    time = timeline(1)
    wave = write_wave(time, step, dip_column=4, dip_volts=1.1, dip_moment=step.edge + 6e-9)
    assert macro_post.lowest_high_write_bitline(wave, [step], VDD) == pytest.approx(VDD)


def test_power_is_the_supply_current_times_vdd_over_the_read_write_cycles():
    steps = [Cycle(0, write_row=1, read_row=2), Cycle(1, write_row=2, read_row=3), Cycle(2, read_row=4)]
    time = timeline(3)
    inside = (time >= steps[0].edge) & (time < steps[1].edge + PERIOD)
    wave = {"time": time, "i(vmacro)": np.where(inside, -1e-3, -5e-3)}
    assert macro_post.average_power(wave, steps, VDD) == pytest.approx(1.8e-3, rel=1e-3)
