import os
import re
import sys

import numpy as np

import read_decks
import trim_bench
import waves

PERIOD = read_decks.PERIOD
ONES, ZEROS = (read_decks.ONES_ROW, 0xFFFF), (read_decks.ZEROS_ROW, 0x0000)
BITS = read_decks.BITS

STEP = read_decks.STEP  # with the trim deck's truncation-error tolerance
SKEW = 0.1e-9  # the rising bits of a change follow the falling ones, so 3 to 4 and 4 to 3 pass through code 0
GUARD = 20e-12  # edge changes keep this far outside the register's measured setup and hold
AFTER_SAE = 0.3e-9
ENABLE_AGREEMENT = 10e-12  # the read enable comes before the code matters, so both runs must give it alike
# A change starts no sooner than this after the one before it, plus the difference of the pin buffers' rise and
# fall delays, so that no source ramp starts before the one before it has ended
SPACING = SKEW + read_decks.EDGE + 20e-12

PHASES = ("enable", "wordline", "crossing", "sae", "after_sae")

# Each read: its row, the change made before or across its edge, and the codes that its pins step through after
# the edge, one change at each phase. Where a read's edge change starts from another code than the read before
# it left, the pins move to that code half a period before the edge.
READS = (
    (ONES, "before_edge", (4, 3), (3, 4, 3, 4, 3, 4)),
    (ONES, "before_edge", (3, 4), (4, 3, 4, 3, 4, 3)),
    (ZEROS, "across_edge", (3, 4), (4, 3, 4, 3, 4, 3)),
    (ONES, "before_edge", (0, 7), (7, 0, 7, 0, 7, 0)),
)

SAVED = ("v(clk)", "v(ren_en)", f"v(rwl{read_decks.ONES_ROW})", f"v(rwl{read_decks.ZEROS_ROW})",
         "v(replica_sense)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim_q0)", "v(trim_q1)", "v(trim_q2)")

# SETUP AND HOLD
# The read timing block alone, clocked at four edges: one that clears the register, one for setup, one that
# loads it cleanly and one for hold. Bits 0 and 1 are tested, rising and falling; moments are at the sources.
SWEEP_PERIOD = 1.5e-9
SWEEP_EDGES = tuple(0.5e-9 + index * SWEEP_PERIOD for index in range(4))
SWEEP_STOP = SWEEP_EDGES[-1] + SWEEP_PERIOD - 0.1e-9  # up to the next edge, well past the slowest clock to output delay (0.91 ns at ss_cold)
SWEEP_STEP = 5e-12
SWEEP_HELD = ("ren", "raddr0", "raddr1", "raddr2", "raddr3", "sae")  # held low, so the port never reads
# (moment after the edge that passes, moment that fails), at the source
WINDOWS = {"setup": (-0.5e-9, 0.3e-9), "hold": (0.5e-9, -0.3e-9)}
BISECTIONS = 7
PUSH_OUT = 1.1  # a captured change reaches the output within this multiple of a clean capture's delay
GLITCH = 0.1  # a held output moves by less than this fraction of the supply
# test: (window, bit, direction of the pin, edge)
TESTS = {"setup_rise": ("setup", 0, "rise", 1), "setup_fall": ("setup", 1, "fall", 1),
         "hold_fall": ("hold", 0, "fall", 3), "hold_rise": ("hold", 1, "rise", 3)}


class BenchError(RuntimeError):
    pass


# SCHEDULE

def split(old, new):
    """The bits of a change in the order they move: the falling ones, then the rising ones; a change in one
    direction moves its lowest bit first."""
    falling = [bit for bit in range(3) if old >> bit & 1 and not new >> bit & 1]
    rising = [bit for bit in range(3) if new >> bit & 1 and not old >> bit & 1]
    if falling and rising:
        return falling, rising
    moving = falling or rising
    return moving[:1], moving[1:]


def sampled_codes(reads=READS):
    """The code that each read takes at its edge. A change before the edge is taken whole; a change across the
    edge has only its first bits in before the edge."""
    codes = []
    for _, kind, (old, new), _ in reads:
        if kind == "before_edge":
            codes.append(new)
        elif kind == "across_edge":
            codes.append(old ^ sum(1 << bit for bit in split(old, new)[0]))
        else:
            raise BenchError(f"unknown edge change {kind!r}")
    return codes


def check_schedule(reads=READS):
    """Each read changes its code at its edge and once at every phase after it, starting from the code that its
    edge change leaves on the pins."""
    for index, (_, _, (old, new), burst) in enumerate(reads):
        if old == new or burst[0] != new:
            raise BenchError(f"read {index}: its changes after the edge do not start from its edge change's code")
        if len(burst) != len(PHASES) + 1 or any(a == b for a, b in zip(burst, burst[1:])):
            raise BenchError(f"read {index}: not one change at each of the {len(PHASES)} phases")


def moves_of(old, new, first, second):
    """(moment at the pin, bit, level) of a change whose first bits move at first and the rest at second."""
    early, late = split(old, new)
    return [(first, bit, new >> bit & 1) for bit in early] + [(second, bit, new >> bit & 1) for bit in late]


def change_moves(reads, timing, setup, hold, delays):
    """The changing run's pin moves, and the phases that start later than their anchor to keep the spacing,
    as {(read, phase): delay}. timing[index] holds read index's clk, enable, wordline, crossing and sae in
    the reference run, and delays the pin buffers' delays."""
    spacing = SPACING + abs(delays["rise"] - delays["fall"])
    moves, moved, last = [], {}, reads[0][2][0]
    for index, ((_, kind, (old, new), burst), moments) in enumerate(zip(reads, timing)):
        clock = moments["clk"]
        if old != last:
            moves += moves_of(last, old, clock - PERIOD / 2, clock - PERIOD / 2)
        last = burst[-1]
        if kind == "before_edge":
            moves += moves_of(old, new, clock - setup - GUARD - SKEW, clock - setup - GUARD)
            previous = clock
        else:
            moves += moves_of(old, new, clock - setup - GUARD, clock + hold + GUARD)
            previous = clock + hold + GUARD
        anchors = dict(moments, after_sae=moments["sae"] + AFTER_SAE)
        for phase, start, end in zip(PHASES, burst, burst[1:]):
            moment = max(anchors[phase], previous + spacing)
            if moment > anchors[phase]:
                moved[(index, phase)] = moment - anchors[phase]
            moves += moves_of(start, end, moment, moment + SKEW)
            previous = moment
    return moves, moved


def reference_moves(codes, first_code):
    """The constant-code run: the bits move together half a period before the edge of the read that takes the code."""
    moves, last = [], first_code
    for index, code in enumerate(codes):
        for bit in range(3):
            if (code ^ last) >> bit & 1:
                moves.append((read_decks.read_edge(index) - PERIOD / 2, bit, code >> bit & 1))
        last = code
    return moves


# DECKS

def trim_sources(moves, first_code, delays):
    """The bench's trim sources. Each ramp starts its buffer's delay ahead of its moment at the pin."""
    lines = []
    for bit in range(3):
        levels, starts = [first_code >> bit & 1], [0.0]
        for moment, _, level in sorted(move for move in moves if move[1] == bit):
            start = moment - delays["rise" if level else "fall"]
            if level == levels[-1] or start <= starts[-1] + read_decks.EDGE:
                raise BenchError(f"trim{bit} cannot move to {level} at {moment * 1e9:.3f} ns")
            levels.append(level)
            starts.append(start)
        lines.append(read_decks.pwl(f"trim{bit}", [read_decks.level(each) for each in levels], starts))
    return lines


def replace_lines(text, pattern, lines):
    """The text with the lines that match pattern replaced by lines, in order; there must be as many."""
    old = text.splitlines()
    found = [index for index, line in enumerate(old) if re.match(pattern, line)]
    if len(found) != len(lines):
        raise BenchError(f"the trim bench's deck holds {len(found)} lines matching {pattern!r}, not {len(lines)}")
    for index, line in zip(found, lines):
        old[index] = line
    return "\n".join(old) + "\n"


def deck(header, netlist, reads, codes, moves, first_code, delays, step=STEP):
    """The trim bench's reduced deck, reading as reads and codes give, with its trim sources moving as moves give."""
    port = [(code, row, word) for code, ((row, word), _, _, _) in zip(codes, reads)]
    text = read_decks.deck(header, netlist, port, "reduced", extra_saved=SAVED)
    text = replace_lines(text, r"vtrim\d ", trim_sources(moves, first_code, delays))
    text, count = re.subn(r"(?m)^tran \S+", f"tran {step * 1e12:g}p", text)
    if count != 1:
        raise BenchError(f"the trim bench's deck holds {count} tran lines, not one")
    return text.replace("trim bench:", "trim change bench:", 1)


def read_timing_line(netlist):
    """The read timing block's instance in the trim bench's read port."""
    found = [line for line in read_decks.read_port(netlist) if line.split()[-1] == "read_timing"]
    if len(found) != 1:
        raise BenchError("the trim bench's read port holds no single read_timing instance")
    nets = found[0].split()[1:-1]
    missing = {"clk", "trim0", "trim1", "trim2", "trim_q0", "trim_q1", "trim_q2"} - set(nets)
    if missing:
        raise BenchError(f"the read timing instance has no net {', '.join(sorted(missing))}")
    return found[0], nets


def sweep_moves(offsets):
    """The sweep's trim sources as (level, moment) steps: the tested bits at their offsets from their edges."""
    edges = SWEEP_EDGES
    return {0: [(0, 0.0), (1, edges[1] + offsets["setup_rise"]), (0, edges[3] + offsets["hold_fall"])],
            1: [(1, 0.0), (0, edges[1] + offsets["setup_fall"]), (1, edges[3] + offsets["hold_rise"])],
            2: [(0, 0.0)]}


def sweep_deck(header, netlist, offsets):
    """The read timing block with its port held idle, clk and the trim pins through bench buffers."""
    line, nets = read_timing_line(netlist)
    held = [net for net in nets if net in SWEEP_HELD]
    if len(held) != len(SWEEP_HELD):
        raise BenchError(f"the read timing instance lacks one of {', '.join(SWEEP_HELD)}")
    lines = ["trim register setup and hold: the read timing block alone",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{read_decks.ROOT / "spice" / "read_timing.spice"}"', "",
             "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "",
             f"vclk in_clk 0 pulse(0 {{vdd}} {SWEEP_EDGES[0] * 1e9:g}n 0.1n 0.1n "
             f"{SWEEP_PERIOD * 0.5e9 - 0.1:g}n {SWEEP_PERIOD * 1e9:g}n)", read_decks.buffer("clk")]
    lines += [f"vhold_{net} {net} 0 0" for net in held]
    for bit, steps in sweep_moves(offsets).items():
        lines += [read_decks.pwl(f"trim{bit}", [read_decks.level(level) for level, _ in steps],
                                 [moment for _, moment in steps]), read_decks.buffer(f"trim{bit}")]
    saved = ["v(clk)"] + [f"v(trim{bit})" for bit in range(3)] + [f"v(trim_q{bit})" for bit in range(3)]
    lines += ["", line, "", ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SWEEP_STEP * 1e12:g}p {SWEEP_STOP * 1e9:g}n", "wrdata sweep.dat " + " ".join(saved),
              ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def first(time, values, level, rising, start, stop, what):
    found = waves.crossings(time, values, level, rising=rising, start=start, stop=stop)
    if not found:
        raise BenchError(f"{what} never {'rose' if rising else 'fell'} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def read_figures(wave, reads, codes, vdd):
    """Per read: its clock, enable, wordline, replica crossing and sae moments, the count of sae pulses, the
    rdata bits that came back wrong, and the code that the register held at the replica crossing."""
    time = wave["time"]
    found = []
    for index, ((row, word), _, _, _) in enumerate(reads):
        edge = read_decks.read_edge(index)
        clock = first(time, wave["v(clk)"], vdd / 2, True, edge - PERIOD / 4, edge + PERIOD / 4, f"clk of read {index}")
        end = clock + PERIOD - trim_bench.SAMPLE_BEFORE_EDGE
        moments = {"clk": clock}
        for name, vector in (("enable", "v(ren_en)"), ("wordline", f"v(rwl{row})"),
                             ("crossing", "v(replica_sense)"), ("sae", "v(sae)")):
            moments[name] = first(time, wave[vector], vdd / 2, True, clock, end, f"{vector} in read {index}")
        pulses = len(waves.crossings(time, wave["v(sae)"], vdd / 2, rising=True, start=clock, stop=end))
        sample = read_decks.read_edge(index) + PERIOD - trim_bench.SAMPLE_BEFORE_EDGE
        wrong = {bit for bit in range(BITS)
                 if (waves.value_at(time, wave[f"v(rdata{bit})"], sample) > vdd / 2) != bool(word >> bit & 1)}
        held = sum(1 << bit for bit in range(3)
                   if waves.value_at(time, wave[f"v(trim_q{bit})"], moments["crossing"]) > vdd / 2)
        found.append({"moments": moments, "pulses": pulses, "wrong": wrong, "held": held, "code": codes[index]})
    return found


def pin_delays(wave, moves, vdd):
    """The bench buffers' delay from a source's ramp start to the pin's mid-supply crossing, by direction."""
    time = wave["time"]
    delays = {"rise": [], "fall": []}
    for start, bit, level in moves:
        crossing = first(time, wave[f"v(trim{bit})"], vdd / 2, bool(level), start, start + 1e-9, f"trim{bit}")
        delays["rise" if level else "fall"].append(crossing - start)
    if not delays["rise"] or not delays["fall"]:
        raise BenchError("the reference run moved no trim pin both ways, so the buffers' delays are unknown")
    return {direction: float(np.mean(values)) for direction, values in delays.items()}


def compare(changing, reference):
    """Wrong rdata bits that the constant-code read does not have, the largest sae shift, and the reads whose
    sae pulsed a different number of times or whose register held another code than the reference's."""
    if len(changing) != len(reference):
        raise BenchError(f"{len(changing)} reads against {len(reference)} in the reference")
    if not any(not read["wrong"] for read in reference):
        raise BenchError("every reference read came back wrong, so no read can be judged")
    enables = [abs(read["moments"]["enable"] - base["moments"]["enable"]) for read, base in zip(changing, reference)]
    if max(enables) > ENABLE_AGREEMENT:
        raise BenchError(f"a read enable in the changing run lies {max(enables) * 1e12:.0f} ps from the reference's, "
                         "so the two runs did not start alike")
    errors = sum(len(read["wrong"] - base["wrong"]) for read, base in zip(changing, reference))
    shifts = [abs(read["moments"]["sae"] - base["moments"]["sae"]) for read, base in zip(changing, reference)]
    pulses = sum(read["pulses"] != base["pulses"] for read, base in zip(changing, reference))
    codes = sum(read["held"] != read["code"] or base["held"] != base["code"] for read, base in zip(changing, reference))
    return {"errors": errors, "sae_shift": max(shifts), "pulse_mismatches": pulses, "code_mismatches": codes,
            "enable_shift": max(enables),
            "reference_wrong_bits": sum(len(base["wrong"]) for base in reference), "shifts": shifts}


def sweep_result(wave, vdd, offsets, clean=None):
    """Whether each test passed, its change's distance from the clock at the pins (before the clock for setup,
    after it for hold), and the clock to output delay of each setup test's capture.

    A setup test passes on a capture within PUSH_OUT of clean's delay, or on any capture where clean is None."""
    time = wave["time"]
    clocks = waves.crossings(time, wave["v(clk)"], vdd / 2, rising=True)
    if len(clocks) != len(SWEEP_EDGES):
        raise BenchError(f"the sweep's clock rose {len(clocks)} times, not {len(SWEEP_EDGES)}")
    q = {bit: wave[f"v(trim_q{bit})"] for bit in range(2)}
    settled = {(0, 1): 0, (1, 1): vdd, (0, 3): vdd, (1, 3): 0}
    for (bit, edge), level in settled.items():
        if abs(waves.value_at(time, q[bit], clocks[edge]) - level) > GLITCH * vdd:
            raise BenchError(f"trim_q{bit} did not hold {level / vdd:.0f} at the sweep's edge {edge}")
    results, delays = {}, {}
    for name, (window, bit, direction, edge) in TESTS.items():
        start = SWEEP_EDGES[edge] + offsets[name]
        pin = first(time, wave[f"v(trim{bit})"], vdd / 2, direction == "rise", start, start + 1e-9, f"trim{bit}")
        if window == "setup":
            moved = waves.crossings(time, q[bit], vdd / 2, rising=direction == "rise", start=clocks[edge])
            delays[direction] = moved[0] - clocks[edge] if moved else float("inf")
            passed = bool(moved) and (clean is None or delays[direction] <= PUSH_OUT * clean[direction])
            results[name] = (passed, clocks[edge] - pin)
        else:
            after = waves.window(time, q[bit], clocks[edge], time[-1])
            held = after.min() >= (1 - GLITCH) * vdd if direction == "fall" else after.max() <= GLITCH * vdd
            results[name] = (bool(held), pin - clocks[edge])
    return results, delays


def setup_and_hold(folder, header, netlist, vdd):
    """Each test's time at its last pass, by bisection of its change moment with a fixed count of runs."""
    ends = {name: WINDOWS[window] for name, (window, _, _, _) in TESTS.items()}

    def run(offsets, clean=None):
        read_decks.simulate(folder, "sweep", sweep_deck(header, netlist, offsets))
        return sweep_result(waves.read(folder / "sweep.dat"), vdd, offsets, clean)

    passing, clean = run({name: end[0] for name, end in ends.items()})
    failing, _ = run({name: end[1] for name, end in ends.items()}, clean)
    for name in TESTS:
        if not passing[name][0] or failing[name][0]:
            raise BenchError(f"the {name} test does not pass at one end of its window and fail at the other")
    bounds = {name: list(end) for name, end in ends.items()}
    found = {name: passing[name][1] for name in TESTS}
    for _ in range(BISECTIONS):
        middle = {name: (low + high) / 2 for name, (low, high) in bounds.items()}
        results, _ = run(middle, clean)
        for name, (passed, distance) in results.items():
            bounds[name][0 if passed else 1] = middle[name]
            if passed:
                found[name] = distance
    return found, clean


# MAIN

def report(folder, reads, changing, reference, moved, compared):
    lines = [f"{'read':>4} {'row':>4} {'edge change':>16} {'code':>4} {'held':>4} {'wrong':>5} {'ref wrong':>9} "
             f"{'sae (ns)':>9} {'ref sae (ns)':>12} {'shift (ps)':>10}"]
    for index, ((row, _), kind, (old, new), _) in enumerate(reads):
        read, base = changing[index], reference[index]
        lines.append(f"{index:>4} {row:>4} {kind + f' {old}>{new}':>16} {read['code']:>4} {read['held']:>4} "
                     f"{len(read['wrong']):>5} {len(base['wrong']):>9} "
                     f"{(read['moments']['sae'] - read['moments']['clk']) * 1e9:>9.4f} "
                     f"{(base['moments']['sae'] - base['moments']['clk']) * 1e9:>12.4f} {compared['shifts'][index] * 1e12:>10.1f}")
    lines += [f"phase {phase} of read {index} starts {delay * 1e12:.0f} ps after its anchor"
              for (index, phase), delay in sorted(moved.items())]
    (folder / "trim_change_reads.txt").write_text("\n".join(lines) + "\n")


def main():
    folder, header, netlist, vdd = read_decks.bench_run()
    step = float(os.environ.get("TRIM_CHANGE_STEP_PS", STEP * 1e12)) * 1e-12
    sweep_only = os.environ.get("TRIM_CHANGE_SWEEP_ONLY") == "1"
    try:
        check_schedule()
        found, clean = setup_and_hold(folder, header, netlist, vdd)
        setup = max(found["setup_rise"], found["setup_fall"])
        hold = max(found["hold_rise"], found["hold_fall"])
        if sweep_only:
            print_sweep(found, clean, setup, hold)
            return 0

        # Both runs start from the same code, so that their operating points agree
        codes, first_code = sampled_codes(), READS[0][2][0]
        moves = reference_moves(codes, first_code)
        text = deck(header, netlist, READS, codes, moves, first_code, {"rise": 0.0, "fall": 0.0}, step)
        wave = simulate_run(folder, "reference", text)
        reference = read_figures(wave, READS, codes, vdd)
        delays = pin_delays(wave, moves, vdd)

        moves, moved = change_moves(READS, [read["moments"] for read in reference], setup, hold, delays)
        wave = simulate_run(folder, "changing", deck(header, netlist, READS, codes, moves, first_code, delays, step))
        changing = read_figures(wave, READS, codes, vdd)
        compared = compare(changing, reference)
        report(folder, READS, changing, reference, moved, compared)
    except (BenchError, read_decks.BenchError, waves.WaveError) as error:
        print(f"trim change bench: {error}", file=sys.stderr)
        return 1
    print(f"errors = {compared['errors']}")
    print(f"sae_shift_ps = {compared['sae_shift'] * 1e12:.6g}")
    print(f"enable_shift_ps = {compared['enable_shift'] * 1e12:.6g}")
    print(f"reference_wrong_bits = {compared['reference_wrong_bits']}")
    print(f"sae_pulse_mismatches = {compared['pulse_mismatches']}")
    print(f"code_mismatches = {compared['code_mismatches']}")
    print(f"phases_moved = {len(moved)}")
    print_sweep(found, clean, setup, hold)
    return 0


def print_sweep(found, clean, setup, hold):
    for name, distance in found.items():
        print(f"trim_{name}_ps = {distance * 1e12:.6g}")
    print(f"trim_setup_ps = {setup * 1e12:.6g}")
    print(f"trim_hold_ps = {hold * 1e12:.6g}")
    print(f"trim_clk_to_q_ps = {max(clean.values()) * 1e12:.6g}")


def simulate_run(folder, name, text):
    read_decks.simulate(folder, name, text)
    return waves.read(folder / "trim.dat")


if __name__ == "__main__":
    sys.exit(main())
