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


# FIRST READ

def test_first_read_must_change_every_bit():
    time = timeline(3)
    steps = [Cycle(0), Cycle(1, read_row=1, expected=0xAAAA), Cycle(2, read_row=2, expected=0x5555)]
    edges = [step.edge for step in steps]
    wave = rdata_wave(time, [0x5555, 0xAAAA, 0x5555], [0.0, edges[1] + 3e-9, edges[2] + 3e-9])
    macro_post.first_read_start(wave, steps, edges, VDD)
    wave = rdata_wave(time, [0x5554, 0xAAAA, 0x5555], [0.0, edges[1] + 3e-9, edges[2] + 3e-9])
    with pytest.raises(waves.WaveError, match="rdata0 already held"):
        macro_post.first_read_start(wave, steps, edges, VDD)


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


# SENSE TRIP POINT

def trip_wave(time, trip, settle=5e-9):
    """The trip stage's input settling to trip before the first edge, its output held at half the supply."""
    wave = {"time": time}
    wave["v(trip_in)"] = np.where(time < settle, trip * time / settle, trip)
    wave["v(trip_out)"] = np.where(time < settle, VDD, VDD / 2)
    return wave


def test_trip_point_is_the_held_input_after_the_first_edge():
    time = timeline(2)
    assert macro_post.sense_trip(trip_wave(time, 1.016), VDD) == pytest.approx(1.016, abs=1e-6)


def test_trip_point_fails_when_the_loop_lets_go():
    time = timeline(2)
    wave = trip_wave(time, 1.016)
    wave["v(trip_out)"] = np.where(time > FIRST_EDGE + PERIOD, VDD / 2 + 0.02, VDD / 2)
    with pytest.raises(waves.WaveError, match="strayed"):
        macro_post.sense_trip(wave, VDD)


def test_trip_point_fails_when_it_drifts():
    time = timeline(2)
    wave = trip_wave(time, 1.016)
    wave["v(trip_in)"] = wave["v(trip_in)"] + np.where(time > FIRST_EDGE + PERIOD, 0.005, 0.0)
    with pytest.raises(waves.WaveError, match="moved"):
        macro_post.sense_trip(wave, VDD)


def test_trip_point_fails_outside_the_supply():
    time = timeline(2)
    with pytest.raises(waves.WaveError, match="outside"):
        macro_post.sense_trip(trip_wave(time, -0.2), VDD)


# SAE LEAD

TRIP = 1.3  # far from half the supply, so a crossing taken at the wrong level misses by 300 ps


def bitline_fall(time, start, at_trip, restore):
    """A read bitline falling in a straight line from its start, through TRIP at at_trip, until restore."""
    slope = (VDD - TRIP) / (at_trip - start)
    level = np.clip(VDD - slope * (time - start), 0, VDD)
    return np.where((time > start) & (time < restore), level, VDD)


def sense_wave(time, steps, sae_delays, crossings, dips=None):
    """sae rising at its delay after each edge, and each listed column's bitline crossing TRIP at its delay.

    crossings[k] maps a column to its crossing delay in cycle k; dips[k] maps a column to a (delay,
    volts) point that dips once."""
    wave = {"time": time}
    wave["v(xdut.sae)"] = sum(np.where((time > step.edge + delay) & (time < step.edge + 6e-9), VDD, 0.0)
                              for step, delay in zip(steps, sae_delays))
    for row in range(WORDS):
        wave[f"v(xdut.rwl{row})"] = np.zeros_like(time)
    for step in steps:
        inside = (time > step.edge + 1e-9) & (time < step.edge + 4e-9)
        wave[f"v(xdut.rwl{step.read_row})"] = np.where(inside, VDD, wave[f"v(xdut.rwl{step.read_row})"])
    for bit in range(BITS):
        level = np.full(time.shape, VDD)
        for step, cycle in zip(steps, crossings):
            if bit in cycle:
                fall = bitline_fall(time, step.edge + 1e-9, step.edge + cycle[bit], step.edge + 6e-9)
                level = np.minimum(level, fall)
        wave[f"v(xdut.xcolumn{bit}.rbl)"] = level
    for step, cycle in zip(steps, dips or []):
        for bit, (delay, volts) in cycle.items():
            wave[f"v(xdut.xcolumn{bit}.rbl)"][np.searchsorted(time, step.edge + delay)] = volts
    return wave


def test_lead_is_sae_less_the_latest_crossing_of_a_one():
    steps = [Cycle(0, read_row=2, expected=0x0005)]
    time = timeline(1)
    # column 1 stores a zero: its bitline is pulled down late, and must not count
    wave = sense_wave(time, steps, [2.5e-9], [{0: 1.8e-9, 2: 2.1e-9, 1: 2.9e-9}])
    leads = macro_post.sae_leads(wave, steps, [steps[0].edge], VDD, TRIP)
    assert len(leads) == 1
    cycle, row, beside, lead, column = leads[0]
    assert (cycle, row, beside, column) == (0, 2, False, 2)
    assert lead == pytest.approx(0.4e-9, abs=2 * STEP)


def test_lead_is_negative_when_sae_comes_first():
    steps = [Cycle(0, read_row=2, expected=0x0001)]
    time = timeline(1)
    wave = sense_wave(time, steps, [1.9e-9], [{0: 2.2e-9}])
    leads = macro_post.sae_leads(wave, steps, [steps[0].edge], VDD, TRIP)
    assert leads[0][3] == pytest.approx(-0.3e-9, abs=2 * STEP)


def test_smallest_lead_is_kept_apart_for_reads_alone_and_beside_a_write():
    time = timeline(4)
    for alone, beside in (((0.15e-9, 0.6e-9), (0.3e-9, 0.9e-9)), ((0.6e-9, 0.15e-9), (0.9e-9, 0.3e-9))):
        steps = [Cycle(0, read_row=1, expected=0x0001), Cycle(1, write_row=5, read_row=2, expected=0x0001),
                 Cycle(2, read_row=3, expected=0x0001), Cycle(3, write_row=6, read_row=4, expected=0x0001)]
        leads = [alone[0], beside[0], alone[1], beside[1]]
        wave = sense_wave(time, steps, [2.0e-9 + lead for lead in leads], [{0: 2.0e-9}] * 4)
        found = macro_post.sae_leads(wave, steps, [step.edge for step in steps], VDD, TRIP)
        assert [beside for _, _, beside, _, _ in found] == [False, True, False, True]
        assert macro_post.smallest_lead(found, beside_write=False) == pytest.approx(0.15e-9, abs=2 * STEP)
        assert macro_post.smallest_lead(found, beside_write=True) == pytest.approx(0.3e-9, abs=2 * STEP)


def test_lead_fails_when_a_one_never_reaches_the_trip_point():
    steps = [Cycle(0, read_row=2, expected=0x0003)]
    time = timeline(1)
    wave = sense_wave(time, steps, [2.5e-9], [{0: 1.8e-9}])
    wave["v(xdut.xcolumn1.rbl)"] = np.where(time > steps[0].edge + 1e-9, TRIP + 0.05, VDD)
    with pytest.raises(waves.WaveError, match="column 1"):
        macro_post.sae_leads(wave, steps, [steps[0].edge], VDD, TRIP)


def test_lead_fails_when_sae_never_rises():
    steps = [Cycle(0, read_row=2, expected=0x0001)]
    time = timeline(1)
    wave = sense_wave(time, steps, [2.5e-9], [{0: 1.8e-9}])
    wave["v(xdut.sae)"] = np.zeros_like(time)
    with pytest.raises(waves.WaveError, match="sae"):
        macro_post.sae_leads(wave, steps, [steps[0].edge], VDD, TRIP)


def test_lead_table_names_each_read():
    table = macro_post.lead_table([(20, 3, True, 312.44e-12, 7), (40, 9, False, -15.0e-12, 0)])
    assert table.splitlines() == ["cycle row read lead_ps last_column", "20 3 beside_write 312.4 7", "40 9 alone -15.0 0"]


# READ BITLINE HEADROOM

def test_headroom_is_the_lowest_zero_bitline_beside_a_write_less_the_trip_point():
    time = timeline(2)
    for first, second in ((1.45, 1.6), (1.6, 1.45)):
        steps = [Cycle(0, write_row=5, read_row=2, expected=0x0001), Cycle(1, write_row=6, read_row=3, expected=0x0001)]
        wave = sense_wave(time, steps, [2.5e-9] * 2, [{0: 1.8e-9}] * 2, dips=[{4: (2e-9, first)}, {9: (3e-9, second)}])
        headroom = macro_post.high_read_bitline_headroom(wave, steps, [step.edge for step in steps], VDD, TRIP)
        assert headroom == pytest.approx(1.45 - TRIP, abs=1e-6)


def test_headroom_leaves_out_reads_alone_ones_and_dips_outside_the_wordline():
    time = timeline(2)
    steps = [Cycle(0, read_row=2, expected=0x0001), Cycle(1, write_row=6, read_row=3, expected=0x0003)]
    dips = [{4: (2e-9, 1.35)}, {1: (2e-9, 1.35), 5: (5e-9, 1.35), 9: (3e-9, 1.55)}]
    wave = sense_wave(time, steps, [2.5e-9] * 2, [{0: 1.8e-9}, {0: 1.8e-9, 1: 1.9e-9}], dips=dips)
    headroom = macro_post.high_read_bitline_headroom(wave, steps, [step.edge for step in steps], VDD, TRIP)
    assert headroom == pytest.approx(1.55 - TRIP, abs=1e-6)


def test_headroom_fails_without_a_read_wordline_pulse():
    time = timeline(1)
    steps = [Cycle(0, write_row=5, read_row=2, expected=0x0001)]
    wave = sense_wave(time, steps, [2.5e-9], [{0: 1.8e-9}])
    wave["v(xdut.rwl2)"] = np.zeros_like(time)
    with pytest.raises(waves.WaveError, match="row 2"):
        macro_post.high_read_bitline_headroom(wave, steps, [steps[0].edge], VDD, TRIP)


# ADDRESS TO ENABLE GUARD

def guard_wave(time, steps, enable_delays, settles, flat=()):
    """ren_en starting (10 %) at its delay after each edge; a0_b toggling each cycle and reaching its rail at settle.

    The edge is a 100 ps straight ramp, so 10 % and 90 % lie 80 ps apart. Complements in flat stay put."""
    wave = {"time": time}
    wave["v(xdut.ren_en)"] = sum(ramp(time, step.edge + delay + 50e-12 - 10e-12, True, 100e-12) *
                                 ((time < step.edge + 6e-9)) for step, delay in zip(steps, enable_delays))
    level, high = np.full(time.shape, VDD), True
    for step, settle in zip(steps, settles):
        edge = ramp(time, step.edge + settle - 50e-12 + 10e-12, not high, 100e-12)
        level = np.where(time > step.edge, edge, level)
        high = not high
    wave["v(xdut.xread_decoder.xpredecode.a0_b)"] = level
    for bit in range(1, 4):
        wave[f"v(xdut.xread_decoder.xpredecode.a{bit}_b)"] = np.full(time.shape, VDD)
    for bit in flat:
        wave[f"v(xdut.xread_decoder.xpredecode.a{bit}_b)"] = np.full(time.shape, VDD)
    return wave


def test_guard_is_enable_start_less_the_address_settling_in_either_order():
    time = timeline(2)
    for settles in ((0.4e-9, 0.6e-9), (0.6e-9, 0.4e-9)):
        steps = [Cycle(0, read_row=0), Cycle(1, read_row=1)]
        wave = guard_wave(time, steps, [0.9e-9, 0.9e-9], settles)
        guard = macro_post.address_to_enable_guard(wave, steps, [step.edge for step in steps], VDD)
        assert guard == pytest.approx(0.3e-9, abs=2 * STEP)


def test_guard_is_negative_when_the_address_settles_after_the_enable():
    time = timeline(1)
    steps = [Cycle(0, read_row=1)]
    wave = guard_wave(time, steps, [0.5e-9], [0.7e-9])
    guard = macro_post.address_to_enable_guard(wave, steps, [steps[0].edge], VDD)
    assert guard == pytest.approx(-0.2e-9, abs=2 * STEP)


def test_guard_leaves_out_small_bumps_and_reads_without_a_change():
    time = timeline(2)
    steps = [Cycle(0, read_row=1), Cycle(1, read_row=1)]
    wave = guard_wave(time, steps, [0.9e-9, 0.9e-9], [0.4e-9, 0.4e-9])
    wave["v(xdut.xread_decoder.xpredecode.a2_b)"] = np.where(np.abs(time - steps[0].edge - 2e-9) < 30e-12, 0.8 * VDD, VDD)
    wave["v(xdut.xread_decoder.xpredecode.a0_b)"] = np.where(time > steps[1].edge, wave["v(xdut.xread_decoder.xpredecode.a0_b)"][np.searchsorted(time, steps[1].edge)],
                                                  wave["v(xdut.xread_decoder.xpredecode.a0_b)"])
    guard = macro_post.address_to_enable_guard(wave, steps, [step.edge for step in steps], VDD)
    assert guard == pytest.approx(0.5e-9, abs=2 * STEP)
    wave["v(xdut.xread_decoder.xpredecode.a0_b)"] = np.full(time.shape, VDD)
    assert macro_post.address_to_enable_guard(wave, steps, [step.edge for step in steps], VDD) is None


def test_guard_fails_when_the_enable_never_rises():
    time = timeline(1)
    steps = [Cycle(0, read_row=1)]
    wave = guard_wave(time, steps, [0.9e-9], [0.4e-9])
    wave["v(xdut.ren_en)"] = np.zeros_like(time)
    with pytest.raises(waves.WaveError, match="ren_en"):
        macro_post.address_to_enable_guard(wave, steps, [steps[0].edge], VDD)


# RUN FOLDER

def test_lead_file_is_written_beside_the_figures(tmp_path, monkeypatch, capsys):
    leads = [(20, 3, True, 312.4e-12, 7)]
    monkeypatch.setattr(macro_post.waves, "read", lambda path: {})
    monkeypatch.setattr(macro_post, "figures", lambda wave, steps, vdd: ({"sae_lead_beside_write_min_ps": 312.4}, leads))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert macro_post.main() == 0
    assert "sae_lead_beside_write_min_ps = 312.4" in capsys.readouterr().out
    assert (tmp_path / macro_post.LEAD_FILE).read_text().splitlines()[1] == "20 3 beside_write 312.4 7"


def test_missing_trip_stage_fails(tmp_path, monkeypatch, capsys):
    time = timeline(1)
    wave = trip_wave(time, 1.016)
    del wave["v(trip_out)"]
    with pytest.raises(KeyError):
        macro_post.sense_trip(wave, VDD)

    def no_trip_stage(wave, steps, vdd):
        raise KeyError("v(trip_out)")
    monkeypatch.setattr(macro_post.waves, "read", lambda path: {})
    monkeypatch.setattr(macro_post, "figures", no_trip_stage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert macro_post.main() == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / macro_post.LEAD_FILE).exists()


def test_guard_fails_on_a_complement_stuck_between_the_rails():
    time = timeline(1)
    steps = [Cycle(0, read_row=1)]
    wave = guard_wave(time, steps, [0.9e-9], [0.4e-9])
    wave["v(xdut.xread_decoder.xpredecode.a1_b)"] = np.where(time > steps[0].edge + 0.5e-9, 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(waves.WaveError, match="a1_b"):
        macro_post.address_to_enable_guard(wave, steps, [steps[0].edge], VDD)
