import numpy as np
import pytest

import read_decks
import trim_bench
import trim_change_bench as bench
from conftest import column_netlist
from trim_change_bench import BenchError

VDD = 1.8
STEP = 2e-12
DELAYS = {"rise": 120e-12, "fall": 150e-12}


def ramp(time, moment, rising, length=50e-12):
    """A full swing that crosses mid-supply at moment."""
    fraction = np.clip((time - moment) / length + 0.5, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


# SCHEDULE

def test_a_change_moves_its_falling_bits_first():
    assert bench.split(3, 4) == ([0, 1], [2])
    assert bench.split(4, 3) == ([2], [0, 1])
    assert bench.split(7, 0) == ([0], [1, 2])
    assert bench.split(0, 7) == ([0], [1, 2])


def test_codes_taken_at_the_edge():
    reads = [(bench.ONES, "before_edge", (4, 3), ()), (bench.ZEROS, "across_edge", (3, 4), ()),
             (bench.ZEROS, "across_edge", (7, 0), ())]
    assert bench.sampled_codes(reads) == [3, 0, 6]
    with pytest.raises(BenchError, match="unknown edge change"):
        bench.sampled_codes([(bench.ONES, "after_edge", (4, 3), ())])


def test_the_schedule_changes_at_every_phase_from_the_edge_code():
    bench.check_schedule()
    with pytest.raises(BenchError, match="do not start"):
        bench.check_schedule([(bench.ONES, "before_edge", (4, 3), (4, 3, 4, 3, 4, 3))])
    with pytest.raises(BenchError, match="not one change"):
        bench.check_schedule([(bench.ONES, "before_edge", (4, 3), (3, 4, 3, 4))])
    with pytest.raises(BenchError, match="not one change"):
        bench.check_schedule([(bench.ONES, "before_edge", (4, 3), (3, 4, 4, 3, 4, 3))])


def timing(clock=12e-9):
    return {"clk": clock, "enable": clock + 0.6e-9, "wordline": clock + 0.95e-9,
            "crossing": clock + 1.3e-9, "sae": clock + 1.85e-9}


def test_changes_land_on_their_anchors():
    reads = [(bench.ONES, "before_edge", (4, 3), (3, 4, 3, 4, 3, 4))]
    moves, moved = bench.change_moves(reads, [timing()], 80e-12, 30e-12, DELAYS)
    assert moved == {}
    edge = 12e-9 - 80e-12 - bench.GUARD
    assert sorted(move for move in moves if move[0] < 12e-9) == sorted(
        [(edge - bench.SKEW, 2, 0), (edge, 0, 1), (edge, 1, 1)])
    crossing = [move for move in moves if abs(move[0] - 13.3e-9) < 1e-15]
    assert sorted(crossing) == [(13.3e-9, 0, 0), (13.3e-9, 1, 0)]
    assert (13.3e-9 + bench.SKEW, 2, 1) in moves
    assert any(abs(move[0] - (12e-9 + 1.85e-9 + bench.AFTER_SAE)) < 1e-15 for move in moves)
    assert len(moves) == 3 * (len(bench.PHASES) + 1)


def test_a_change_across_the_edge_straddles_the_measured_window():
    reads = [(bench.ZEROS, "across_edge", (3, 4), (4, 3, 4, 3, 4, 3))]
    moves = bench.change_moves(reads, [timing()], 80e-12, 30e-12, DELAYS)[0]
    assert (12e-9 - 80e-12 - bench.GUARD, 0, 0) in moves
    assert (12e-9 + 30e-12 + bench.GUARD, 2, 1) in moves


def test_phases_too_close_start_later_and_are_reported():
    close = dict(timing(), crossing=12e-9 + 1.0e-9)
    reads = [(bench.ONES, "before_edge", (4, 3), (3, 4, 3, 4, 3, 4))]
    moves, moved = bench.change_moves(reads, [close], 80e-12, 30e-12, {'rise': 100e-12, 'fall': 150e-12})
    assert moved == {(0, "crossing"): pytest.approx(0.95e-9 + bench.SPACING + 50e-12 - 1.0e-9)}


def test_a_read_that_starts_from_another_code_gets_its_code_half_a_period_before():
    reads = [(bench.ONES, "before_edge", (4, 3), (3, 4, 3, 4, 3, 4)),
             (bench.ONES, "before_edge", (3, 4), (4, 3, 4, 3, 4, 3))]
    moves = bench.change_moves(reads, [timing(), timing(22e-9)], 80e-12, 30e-12, DELAYS)[0]
    assert sorted(move for move in moves if abs(move[0] - 17e-9) < 1e-15) == [(17e-9, 0, 1), (17e-9, 1, 1), (17e-9, 2, 0)]


def test_reference_moves_every_bit_together_half_a_period_before_its_read():
    moves = bench.reference_moves([3, 4, 4], 3)
    moment = read_decks.read_edge(1) - read_decks.PERIOD / 2
    assert sorted(moves) == [(moment, 0, 0), (moment, 1, 0), (moment, 2, 1)]


def test_sources_lead_their_pin_moments_by_the_buffer_delay():
    lines = bench.trim_sources([(20e-9, 0, 1)], 0, {"rise": 70e-12, "fall": 60e-12})
    assert "19.9300n 0 20.0300n {vdd}" in lines[0]
    assert lines[1].endswith("pwl(0.0000n 0)")
    with pytest.raises(BenchError, match="cannot move"):
        bench.trim_sources([(20e-9, 0, 1), (20.05e-9, 0, 0)], 0, {"rise": 0, "fall": 0})
    with pytest.raises(BenchError, match="cannot move"):
        bench.trim_sources([(20e-9, 0, 0)], 0, {"rise": 0, "fall": 0})


def test_deck_swaps_the_trim_sources_and_the_step(tmp_path):
    netlist = column_netlist(tmp_path)
    codes = bench.sampled_codes()
    text = bench.deck("header", netlist, bench.READS, codes, bench.reference_moves(codes, codes[0]), codes[0],
                      {"rise": 0, "fall": 0}, 10e-12)
    assert text.startswith("trim change bench:")
    assert "\ntran 10p " in text and "\n.option trtol=1 bypass=1\n" in text
    assert text.count("\nvtrim") == 3 and "v(trim_q2)" in text
    with pytest.raises(BenchError, match="holds 0 lines"):
        bench.replace_lines("vclk a 0 0\n", r"vtrim\d ", ["x", "y", "z"])


def test_read_timing_instance_is_taken_from_the_read_port(tmp_path):
    line, nets = bench.read_timing_line(column_netlist(tmp_path))
    assert line.split()[-1] == "read_timing"
    assert {"trim0", "trim_q2", "clk"} <= set(nets)


# READ FIGURES

def read_wave(sae_delay=1.85e-9, wrong=(), held=3, stop_reads=1, extra_sae=False):
    """One read of ones at read_edge(0): clock at the edge, then enable, wordline, crossing and sae."""
    edge = read_decks.read_edge(0)
    time = np.arange(0, edge + read_decks.PERIOD, 5e-12)
    wave = {"time": time, "v(clk)": ramp(time, edge, True)}
    for name, delay in (("v(ren_en)", 0.6e-9), (f"v(rwl{read_decks.ONES_ROW})", 0.95e-9),
                        ("v(replica_sense)", 1.3e-9)):
        wave[name] = ramp(time, edge + delay, True)
    wave["v(sae)"] = ramp(time, edge + sae_delay, True) - ramp(time, edge + sae_delay + 1e-9, True)
    if extra_sae:
        wave["v(sae)"] = wave["v(sae)"] + ramp(time, edge + 4e-9, True) - ramp(time, edge + 4.5e-9, True)
    for bit in range(16):
        wave[f"v(rdata{bit})"] = ramp(time, edge + 2.2e-9, bit not in wrong)
    for bit in range(3):
        wave[f"v(trim_q{bit})"] = np.full(time.shape, VDD * (held >> bit & 1))
    return wave


READ = [(bench.ONES, "before_edge", (4, 3), (3, 4, 3, 4, 3, 4))]


def test_read_figures_give_each_moment_the_wrong_bits_and_the_held_code():
    found = bench.read_figures(read_wave(wrong=(5, 9), held=4), READ, [3], VDD)[0]
    edge = read_decks.read_edge(0)
    assert found["moments"]["enable"] - edge == pytest.approx(0.6e-9, abs=2e-12)
    assert found["moments"]["crossing"] - edge == pytest.approx(1.3e-9, abs=2e-12)
    assert found["moments"]["sae"] - edge == pytest.approx(1.85e-9, abs=2e-12)
    assert found["wrong"] == {5, 9}
    assert found["held"] == 4 and found["code"] == 3
    assert found["pulses"] == 1
    assert bench.read_figures(read_wave(extra_sae=True), READ, [3], VDD)[0]["pulses"] == 2


def test_a_read_without_sae_or_with_a_missing_vector_fails():
    wave = read_wave()
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="v\\(sae\\) in read 0 never rose"):
        bench.read_figures(wave, READ, [3], VDD)
    wave = read_wave()
    del wave["v(replica_sense)"]
    with pytest.raises(KeyError):
        bench.read_figures(wave, READ, [3], VDD)


def test_compare_counts_only_bits_that_the_constant_code_read_got_right():
    right = bench.read_figures(read_wave(), READ, [3], VDD)
    reference = bench.read_figures(read_wave(wrong=(1,)), READ, [3], VDD) + right
    changing = bench.read_figures(read_wave(sae_delay=1.65e-9, wrong=(1, 2, 3)), READ, [3], VDD) + right
    found = bench.compare(changing, reference)
    assert found["errors"] == 2
    assert found["reference_wrong_bits"] == 1
    assert found["sae_shift"] == pytest.approx(200e-12, abs=2e-12)
    assert found["code_mismatches"] == 0 and found["pulse_mismatches"] == 0


def test_compare_sees_a_held_code_that_moved_and_an_extra_sae():
    reference = bench.read_figures(read_wave(), READ, [3], VDD)
    changing = bench.read_figures(read_wave(held=0, extra_sae=True), READ, [3], VDD)
    found = bench.compare(changing, reference)
    assert found["code_mismatches"] == 1 and found["pulse_mismatches"] == 1


def test_compare_without_a_right_reference_or_with_unequal_runs_fails():
    wrong = bench.read_figures(read_wave(wrong=range(16)), READ, [3], VDD)
    with pytest.raises(BenchError, match="every reference read came back wrong"):
        bench.compare(wrong, wrong)
    right = bench.read_figures(read_wave(), READ, [3], VDD)
    with pytest.raises(BenchError, match="1 reads against 2"):
        bench.compare(right, right + right)


def test_pin_delays_by_direction():
    time = np.arange(0, 10e-9, STEP)
    wave = {"time": time, "v(trim0)": ramp(time, 2.07e-9, True) - ramp(time, 6.05e-9, True) + 0 * time}
    delays = bench.pin_delays(wave, [(2e-9, 0, 1), (6e-9, 0, 0)], VDD)
    assert delays["rise"] == pytest.approx(70e-12, abs=2e-12)
    assert delays["fall"] == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(BenchError, match="both ways"):
        bench.pin_delays(wave, [(2e-9, 0, 1)], VDD)


# SETUP AND HOLD

def pin_wave(time, steps, delay):
    """A pin that follows (level, moment) steps, each crossing mid-supply delay after its moment."""
    value = np.full(time.shape, VDD * steps[0][0])
    for (before, _), (after, moment) in zip(steps, steps[1:]):
        value = value + (after - before) * np.clip((time - moment - delay) / 50e-12 + 0.5, 0, 1) * VDD
    return value


def sweep_wave(offsets, setup=100e-12, hold=40e-12):
    """A register that takes a pin that moved at least setup before the clock, ignores one that moves at least hold
    after it, and in between takes the new value 100 ps late, with a clean clock to output of 300 ps."""
    time = np.arange(0, bench.SWEEP_STOP, STEP)
    delay = 50e-12
    clocks = [edge + delay for edge in bench.SWEEP_EDGES]
    wave = {"time": time, "v(clk)": sum(ramp(time, c, True) - ramp(time, c + 0.7e-9, True) for c in clocks)}
    for bit, steps in bench.sweep_moves(offsets).items():
        wave[f"v(trim{bit})"] = pin_wave(time, steps, delay)
        value, out = steps[0][0], np.full(time.shape, VDD * steps[0][0])
        for clock in clocks:
            taken = [level for level, moment in steps if moment + delay <= clock - setup]
            level, late = taken[-1], 0.0
            inside = [level for level, moment in steps[1:] if clock - setup < moment + delay < clock + hold]
            if inside:
                level, late = inside[-1], 100e-12
            if level != value:
                out = np.where(time >= clock + 300e-12 + late, VDD * level, out)
                value = level
        wave[f"v(trim_q{bit})"] = out
    return wave, clocks


def test_the_sweep_finds_setup_and_hold_within_its_resolution():
    passes = {name: bench.WINDOWS[window][0] for name, (window, _, _, _) in bench.TESTS.items()}
    wave, clocks = sweep_wave(passes)
    results, clean = bench.sweep_result(wave, VDD, passes)
    assert all(passed for passed, _ in results.values())
    assert clean["rise"] == pytest.approx(300e-12, abs=5e-12)
    assert clean["fall"] == pytest.approx(300e-12, abs=5e-12)
    assert results["setup_rise"][1] == pytest.approx(-passes["setup_rise"], abs=5e-12)
    assert results["hold_fall"][1] == pytest.approx(passes["hold_fall"], abs=5e-12)

    inside = dict(passes, setup_rise=-60e-12, setup_fall=-150e-12, hold_fall=0.0, hold_rise=80e-12)
    results = bench.sweep_result(sweep_wave(inside)[0], VDD, inside, clean)[0]
    assert not results["setup_rise"][0] and results["setup_fall"][0]
    assert not results["hold_fall"][0] and results["hold_rise"][0]
    assert results["setup_fall"][1] == pytest.approx(150e-12, abs=5e-12)
    assert results["hold_rise"][1] == pytest.approx(80e-12, abs=5e-12)
    assert bench.sweep_result(sweep_wave(inside)[0], VDD, inside)[0]["setup_rise"][0]


def test_a_register_that_did_not_clear_fails_the_sweep():
    passes = {name: bench.WINDOWS[window][0] for name, (window, _, _, _) in bench.TESTS.items()}
    wave = sweep_wave(passes)[0]
    wave["v(trim_q0)"] = np.full(wave["time"].shape, VDD)
    with pytest.raises(BenchError, match="did not hold"):
        bench.sweep_result(wave, VDD, passes)


def test_the_bisection_closes_on_the_register_window(monkeypatch, tmp_path):
    runs, state = [], {}
    monkeypatch.setattr(bench, "sweep_deck", lambda header, netlist, offsets: state.update(offsets=offsets) or "deck")
    monkeypatch.setattr(read_decks, "simulate", lambda folder, name, text: runs.append(text))
    monkeypatch.setattr(bench.waves, "read", lambda path: sweep_wave(state["offsets"], setup=100e-12, hold=40e-12)[0])
    found, clean = bench.setup_and_hold(tmp_path, "header", "netlist", VDD)
    resolution = 0.8e-9 / 2 ** bench.BISECTIONS
    assert len(runs) == 2 + bench.BISECTIONS
    for name in ("setup_rise", "setup_fall"):
        assert 100e-12 <= found[name] <= 100e-12 + resolution + 5e-12
    for name in ("hold_rise", "hold_fall"):
        assert 40e-12 <= found[name] <= 40e-12 + resolution + 5e-12
    assert clean["rise"] == pytest.approx(300e-12, abs=5e-12)


def test_a_window_that_never_fails_stops_the_sweep(monkeypatch, tmp_path):
    state = {}
    monkeypatch.setattr(bench, "sweep_deck", lambda header, netlist, offsets: state.update(offsets=offsets) or "deck")
    monkeypatch.setattr(read_decks, "simulate", lambda folder, name, text: None)
    monkeypatch.setattr(bench.waves, "read", lambda path: sweep_wave(state["offsets"], setup=-0.4e-9, hold=-0.4e-9)[0])
    with pytest.raises(BenchError, match="does not pass at one end of its window and fail at the other"):
        bench.setup_and_hold(tmp_path, "header", "netlist", VDD)


def test_the_bench_lists_every_cell_its_decks_instantiate(tmp_path):
    import tomllib
    from test_trim_cells import expanded, instantiated

    config = tomllib.loads((read_decks.ROOT / "signoff" / "linebuf.toml").read_text())
    listed = {cell for entry in config["bench"] if entry["name"] == "trim_change" for cell in entry["cell"]}
    netlist = column_netlist(tmp_path)
    codes = bench.sampled_codes()
    decks = [bench.deck("header", netlist, bench.READS, codes, bench.reference_moves(codes, codes[0]), codes[0],
                        {"rise": 0, "fall": 0}),
             bench.sweep_deck("header", netlist, {name: 0.0 for name in bench.TESTS})]
    for text in decks:
        assert instantiated(expanded(text)) - listed == set()


def test_runs_that_enable_the_read_apart_cannot_be_compared():
    reference = bench.read_figures(read_wave(), READ, [3], VDD)
    changing = bench.read_figures(read_wave(), READ, [3], VDD)
    changing[0]["moments"]["enable"] += 40e-12
    with pytest.raises(BenchError, match="did not start alike"):
        bench.compare(changing, reference)
    changing[0]["moments"]["enable"] -= 35e-12
    assert bench.compare(changing, reference)["enable_shift"] == pytest.approx(5e-12, abs=1e-13)
