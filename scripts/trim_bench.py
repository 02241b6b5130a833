import math
import os
import pathlib
import re
import sys

sys.path.append(str(pathlib.Path(__file__).resolve().parents[1] / "production"))

import read_decks
import trim_search
import waves
from read_decks import (BITS, DECKS, DEFAULT_CODE, ONES_ROW, PERIOD, ZEROS_ROW, BenchError, bitline_capacitances,
                        column_loads, column_subcircuit, deck, latch_column_deck, netlist_text, own_trips_from, pwl,
                        read_edge, simulate, spice_value, trip_point)

SAMPLE_BEFORE_EDGE = 0.3e-9
# The code that the search picks at each corner without mismatch. A mismatch sample cannot see its corner's run,
# so the locked mismatch run reads its samples at the code recorded here, and every corner run prints its own code
# against the record, which a row holds at zero. Samples at other corners are read at the default code.
RECORDED_CODES = {"tt": 2, "ss_cold": 2, "ff_hot": 2, "sf_cold": 2, "fs_hot": 2}
SEARCHED_SAMPLES = ("ss_cold",)
SAMPLED_CORNERS = ("ss_cold", "fs_hot")  # the corners of the mismatch runs, whose reads of a sample the corner run repeats

# m_f bisection: sae from 0 to 1.28 ns behind the crossing, 8 steps to 5 ps
MF_WINDOW = 1280e-12
MF_STEPS = 8
MF_PRECHARGE_OFF = 1.0e-9
MF_WORDLINE = 1.2e-9
MF_REFERENCE_DELAY = 3.0e-9
MF_HOLD = 1.5e-9


def schedule(codes):
    """Reads as (code, row, word): back-to-back pairs at each code, with one more read of ones at the first code."""
    reads = []
    for code in codes:
        reads += [(code, ONES_ROW, 0xFFFF), (code, ZEROS_ROW, 0x0000)]
    return reads[:2] + [reads[0]] + reads[2:]


def sample_code(corner):
    return RECORDED_CODES[corner] if corner in SEARCHED_SAMPLES else DEFAULT_CODE


def sample_schedule(code):
    """A sample's reads: as in the search, the read of ones at the corner's code follows a read of zeros at the code above.

    A read right after a code change crossed 75 ps (tt) to 130 ps (ss_cold) later than one without, which
    would bias delta."""
    if code == trim_search.TOP:
        return schedule([code])
    return [(code + 1, ZEROS_ROW, 0x0000), (code, ONES_ROW, 0xFFFF), (code, ZEROS_ROW, 0x0000)]


# MEASUREMENT

def measure(wave, reads, vdd, trip, column_trips=None):
    """Per code: the wrong bits over its reads, the sense margin, and the latest crossing and its column.

    The margin is sae behind the latest bitline crossing of the 16 columns, and that crossing is timed
    from the read's clock edge. Each column crosses trip, or its own trip point in column_trips where given."""
    if column_trips is not None and len(column_trips) != BITS:
        raise BenchError(f"{len(column_trips)} own trip points for {BITS} columns")
    time = wave["time"]
    results = {}
    for index, (code, row, word) in enumerate(reads):
        edge = read_edge(index)
        found = results.setdefault(code, {"trip": trip, "margin": math.inf, "latest": -math.inf,
                                          "last_column": None, "errors": 0})
        sample = edge + PERIOD - SAMPLE_BEFORE_EDGE
        for bit in range(BITS):
            if (waves.value_at(time, wave[f"v(rdata{bit})"], sample) > vdd / 2) != bool(word >> bit & 1):
                found["errors"] += 1
        if word != 0xFFFF:
            continue
        sae = waves.crossings(time, wave["v(sae)"], vdd / 2, rising=True, start=edge, stop=edge + PERIOD)
        if not sae:
            raise BenchError(f"sae never rose in the read at {edge * 1e9:.0f} ns")
        for bit in range(BITS):
            level = trip if column_trips is None else column_trips[bit]
            falls = waves.crossings(time, wave[f"v(xcolumn{bit}.rbl)"], level, rising=False, start=edge, stop=edge + PERIOD)
            fall = falls[0] if falls else math.inf
            found["margin"] = min(found["margin"], sae[0] - fall)
            if fall - edge > found["latest"]:
                found["latest"], found["last_column"] = fall - edge, bit
    return results


def delta(sample, nominal):
    """Extra delay of the sample's latest bitline crossing over the mismatch-free run's, at the same code."""
    for name, found in (("sample", sample), ("mismatch-free run", nominal)):
        if not math.isfinite(found.get("latest", math.nan)):
            raise BenchError(f"the {name} has no bitline crossing to compare")
    return sample["latest"] - nominal["latest"]


def search(folder, header, netlist, vdd, kind="reduced"):
    """Read at every code from the top down, then let the production search pick from the pass log."""
    reads = schedule(range(trim_search.TOP, -1, -1))
    trip = trip_point(folder, header, netlist, vdd)
    simulate(folder, "search", deck(header, netlist, reads, kind))
    results = measure(waves.read(folder / "trim.dat"), reads, vdd, trip)
    log = []
    for code in range(trim_search.TOP, -1, -1):
        log.append(f"{code} {'pass' if not results[code]['errors'] else 'fail'}")
        if results[code]["errors"]:
            break
    (folder / "search_pass.log").write_text("\n".join(log) + "\n")
    return results, trim_search.choose(trim_search.read_log("\n".join(log)))


def smallest_step(results):
    """The smallest margin step between neighbouring codes, in seconds, or None."""
    finite = [each for each in sorted(results) if math.isfinite(results[each]["margin"])]
    steps = [results[high]["margin"] - results[low]["margin"] for low, high in zip(finite, finite[1:]) if high == low + 1]
    return (min(steps), max(steps)) if steps else None


def report(results, code):
    print(f"trip_point_mv = {results[code]['trip'] * 1e3:.6g}")
    for each in sorted(results, reverse=True):
        print(f"margin_code{each}_ps = {results[each]['margin'] * 1e12:.6g}")
        print(f"pass_code{each} = {int(not results[each]['errors'])}")
    steps = smallest_step(results)
    if steps:
        print(f"trim_step_ps = {steps[0] * 1e12:.6g}")
        print(f"trim_step_max_ps = {steps[1] * 1e12:.6g}")
    passing = [results[each]["margin"] for each in results if not results[each]["errors"]]
    if passing:
        print(f"margin_last_pass_ps = {min(passing) * 1e12:.6g}")  # an upper bound on m_f, by up to one step
    failing = [each for each in sorted(results, reverse=True) if results[each]["errors"]]
    print(f"first_fail_code = {failing[0] if failing else -1}")
    print(f"trim_code = {code}")


# READ BITLINE COUPLING

def coupling(text, nets=("wbl", "wblb")):
    """The column's capacitance from rbl to each of nets, summed over the netlist's two-terminal capacitors."""
    lines = column_subcircuit(text)[1]
    found = {net: 0.0 for net in nets}
    for line in lines:
        words = line.split()
        if words[0][0] not in "cC" or len(words) != 4:
            continue
        ends = {words[1].lower(), words[2].lower()}
        for net in nets:
            if ends == {"rbl", net}:
                found[net] += spice_value(words[3])
    return found


# M_F BISECTION

def bisect(passes, low, high, steps):
    """The smallest passing value, to (high - low) / 2**steps: low must fail, high must pass, and passes is monotonic."""
    if passes(low):
        raise BenchError(f"the bisection's low end {low:.4g} already passes")
    if not passes(high):
        raise BenchError(f"the bisection's high end {high:.4g} fails")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def latch_deck(header, netlist, delay, loads=None):
    """One reduced column reading ones. sae is a bench edge through the sae driver, delay after the wordline's."""
    # A first sae pulse on the precharged bitline latches a zero, so a one at the end was latched by the last edge.
    # The edges are inverted, since the sae driver inverts them.
    sae_b = [(0.0, "{vdd}"), (0.1e-9, "0"), (0.7e-9, "{vdd}"), (MF_WORDLINE + delay, "0")]
    sources = [pwl("rpre_b", ["0", "{vdd}"], [0.0, MF_PRECHARGE_OFF]),
               pwl("sae_b", [each[1] for each in sae_b], [each[0] for each in sae_b]),
               pwl("rwl", ["0", "{vdd}"], [0.0, MF_WORDLINE])]
    return latch_column_deck("m_f bench: one reduced column, sae from a delayed edge through the sae driver",
                             header, netlist, sources, {ONES_ROW: "rwl"}, ["v(sae)", "v(q)", "v(xcolumn.rbl)"],
                             MF_WORDLINE + delay + MF_HOLD, loads)


def latch_result(wave, vdd, trip, delay):
    """(read right, margin) of one bisection run: sae at the latch behind the bitline crossing."""
    time = wave["time"]
    start = MF_WORDLINE
    before = waves.value_at(time, wave["v(q)"], start)
    if before > vdd / 2:
        raise BenchError("the latch did not hold a zero before the read")
    falls = waves.crossings(time, wave["v(xcolumn.rbl)"], trip, rising=False, start=start)
    if not falls:
        raise BenchError("the bitline never crossed the trip point")
    sae = waves.crossings(time, wave["v(sae)"], vdd / 2, rising=True, start=start)
    if len(sae) != 1:
        raise BenchError(f"sae rose {len(sae)} times after the wordline, not once")
    right = waves.value_at(time, wave["v(q)"], time[-1]) > vdd / 2
    return right, sae[0] - falls[0]


def smallest_margin(folder, header, netlist, vdd, trip, idle="lumped", loads=None):
    """m_f: a bisection on sae's delay between zero margin and MF_WINDOW, by a fixed count of steps.

    idle is how the other 15 columns load sae and rpre_b: "lumped", as the capacitances that column_loads gives
    (measured here unless loads is given), or "whole", as reduced columns (scripts/mf_compare.py)."""
    if idle not in ("lumped", "whole"):
        raise BenchError(f"idle columns {idle!r} are neither lumped nor whole")
    if idle == "whole":
        loads = None
    elif loads is None:
        loads = column_loads(folder, header, netlist)
    runs = {}

    def run(delay):
        simulate(folder, "latch", latch_deck(header, netlist, delay, loads))
        runs[delay] = latch_result(waves.read(folder / "latch.dat"), vdd, trip, delay)
        return runs[delay][0]

    if not run(MF_REFERENCE_DELAY):
        raise BenchError(f"the latch read wrong with sae {MF_REFERENCE_DELAY * 1e9:g} ns after the wordline")
    zero = MF_REFERENCE_DELAY - runs[MF_REFERENCE_DELAY][1]
    found = bisect(run, zero, zero + MF_WINDOW, MF_STEPS)
    return runs[found][1]


# COMPARISON OF THE FULL AND REDUCED DECKS

def figures(path):
    """The 'name = number' lines of a bench's printed output."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no bench output: {error}") from None
    found = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    return found


COMPARED = ("first_fail_code", "trim_code", "sense_margin_ps")
MARGIN_TOLERANCE_PS = 20


def compare(full_folder, reduced_folder, corners):
    """Print both decks' figures at each corner, and return the differences that fail the comparison."""
    problems = []
    print(f"{'corner':8} {'deck':8} " + " ".join(f"{name:>16}" for name in COMPARED))
    for corner in corners:
        found = {}
        for kind, folder in (("full", full_folder), ("reduced", reduced_folder)):
            found[kind] = figures(pathlib.Path(folder) / corner / "command.log")
            missing = [name for name in COMPARED if name not in found[kind]]
            if missing:
                raise BenchError(f"the {kind} deck printed no {', '.join(missing)} at {corner}")
            print(f"{corner:8} {kind:8} " + " ".join(f"{found[kind][name]:>16.6g}" for name in COMPARED))
        if found["full"]["first_fail_code"] != found["reduced"]["first_fail_code"]:
            problems.append(f"{corner}: first failing code {found['full']['first_fail_code']:g} (full) "
                            f"against {found['reduced']['first_fail_code']:g} (reduced)")
        difference = found["reduced"]["sense_margin_ps"] - found["full"]["sense_margin_ps"]
        if not abs(difference) <= MARGIN_TOLERANCE_PS:
            problems.append(f"{corner}: margins differ by {difference:.1f} ps, more than {MARGIN_TOLERANCE_PS} ps")
    return problems


def compare_main(arguments):
    if len(arguments) < 3:
        print("usage: trim_bench.py compare FULL_RUNS REDUCED_RUNS CORNER...", file=sys.stderr)
        return 2
    try:
        problems = compare(arguments[0], arguments[1], arguments[2:])
    except BenchError as error:
        print(f"trim compare: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"trim compare: {problem}", file=sys.stderr)
    print("trim compare: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


# MAIN

def corner_run(folder, header, netlist, vdd, corner, kind):
    results, code = search(folder, header, netlist, vdd, kind)
    report(results, code)
    if corner not in RECORDED_CODES:
        raise BenchError(f"no code is recorded for the corner {corner!r}")
    print(f"code_against_record = {code - RECORDED_CODES[corner]}")
    chosen = results[code]
    if kind == "reduced":
        m_f = smallest_margin(folder, header, netlist, vdd, chosen["trip"])
        print(f"m_f_ps = {m_f * 1e12:.6g}")
        steps = smallest_step(results)
        if not steps:
            raise BenchError("no two neighbouring codes have a margin, so there is no step")
        print(f"m_f_plus_step_ps = {(m_f + steps[0]) * 1e12:.6g}")
        bitlines = bitline_capacitances(folder, header, netlist, vdd)
        print(f"data_bitline_ff = {bitlines['data'] * 1e15:.6g}")
        print(f"reduced_bitline_ff = {bitlines['reduced'] * 1e15:.6g}")
        print(f"replica_bitline_ff = {bitlines['replica'] * 1e15:.6g}")
        print(f"replica_load_ratio = {bitlines['replica'] / bitlines['data']:.4g}")
        for name, value in coupling(netlist_text(netlist)).items():
            print(f"rbl_to_{name}_ff = {value * 1e15:.6g}")
    if chosen["errors"]:
        raise BenchError(f"the read at the chosen code {code} came back wrong")
    print(f"last_column = {chosen['last_column']}")
    print(f"sense_margin_ps = {chosen['margin'] * 1e12:.6g}")
    if corner in SAMPLED_CORNERS:
        reference = sample_reads(folder, header, netlist, vdd, chosen["trip"], sample_code(corner), kind, "reference")
        print(f"reference_crossing_ps = {reference['latest'] * 1e12:.6g}")
        print(f"reference_margin_ps = {reference['margin'] * 1e12:.6g}")
        print(f"reference_own_trip_low_mv = {min(reference['own_trips']) * 1e3:.6g}")
        print(f"reference_own_trip_high_mv = {max(reference['own_trips']) * 1e3:.6g}")


def sample_reads(folder, header, netlist, vdd, spare, code, kind, name):
    """The reads of a mismatch sample at code, each column timed by its own sense stage, whose trip point is sought
    around the spare stage's (spare): that code's figures, with the wrong bits of every read in all_errors, the
    columns' own trip points in own_trips and the margin against the spare stage's trip point in spare_margin."""
    reads = sample_schedule(code)
    output = simulate(folder, name, deck(header, netlist, reads, kind, own_trips=(vdd, spare)))
    trips = own_trips_from(output, vdd)
    wave = waves.read(folder / "trim.dat")
    found = measure(wave, reads, vdd, None, trips)
    found[code]["all_errors"] = sum(each["errors"] for each in found.values())
    found[code]["own_trips"] = trips
    found[code]["spare_margin"] = measure(wave, reads, vdd, spare)[code]["margin"]
    return found[code]


def print_own_trips(found, spare):
    """The spread of the columns' own trip points and the latest column's, then the spare sense stage's trip point,
    which carries a draw of its own, and the margin that the same reads give against it."""
    trips = found["own_trips"]
    print(f"own_trip_low_mv = {min(trips) * 1e3:.6g}")
    print(f"own_trip_high_mv = {max(trips) * 1e3:.6g}")
    print(f"last_column_trip_mv = {trips[found['last_column']] * 1e3:.6g}")
    print(f"spare_trip_mv = {spare * 1e3:.6g}")
    print(f"spare_trip_margin_ps = {found['spare_margin'] * 1e12:.6g}")


def sample_run(folder, header, netlist, vdd, corner, kind):
    """One mismatch sample, read at its corner's recorded code or else at the default code.

    Its latest crossing is compared with the corner run's reference_crossing_ps, the same reads without mismatch, by
    the deltas command."""
    if corner not in SAMPLED_CORNERS:
        raise BenchError(f"the corner run at {corner} makes no reference for mismatch samples")
    code = sample_code(corner)
    spare = trip_point(folder, header, netlist, vdd)
    chosen = sample_reads(folder, header, netlist, vdd, spare, code, kind, "sample")
    print(f"latest_crossing_ps = {chosen['latest'] * 1e12:.6g}")
    print(f"last_column = {chosen['last_column']}")
    print_own_trips(chosen, spare)
    if corner in SEARCHED_SAMPLES:
        print(f"trim_code = {code}")
        if chosen["errors"]:
            raise BenchError(f"the read at the corner's code {code} came back wrong")
        print(f"sense_margin_ps = {chosen['margin'] * 1e12:.6g}")
    else:
        print(f"default_code = {code}")
        print(f"default_margin_ps = {chosen['margin'] * 1e12:.6g}")
        print(f"default_code_errors = {chosen['all_errors']}")


# DELTA OVER THE SAMPLES

def deltas(folder, corner):
    """Each sample's delta against its corner's reference, from a finished run, by sample number."""
    folder = pathlib.Path(folder)
    reference = figures(folder / corner / "command.log").get("reference_crossing_ps")
    if reference is None:
        raise BenchError(f"the run at {corner} printed no reference_crossing_ps")
    found = {}
    for path in folder.glob(f"{corner}_sample_*/command.log"):
        printed = figures(path)
        if "latest_crossing_ps" not in printed:
            raise BenchError(f"{path} holds no latest_crossing_ps")
        number = int(path.parent.name.rsplit("_", 1)[1])
        found[number] = delta({"latest": printed["latest_crossing_ps"]}, {"latest": reference})
    if len(found) < 2:
        raise BenchError(f"{len(found)} samples at {corner}, too few for a spread")
    return dict(sorted(found.items()))


def three_sigma(values):
    """Mean, sample standard deviation and mean plus three of them."""
    values = list(values)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean + 3 * sigma


def deltas_main(arguments):
    if len(arguments) < 2:
        print("usage: trim_bench.py deltas RUNS CORNER...", file=sys.stderr)
        return 2
    targets = {}
    try:
        for corner in arguments[1:]:
            found = deltas(arguments[0], corner)
            mean, sigma, targets[corner] = three_sigma(found.values())
            print(f"{corner}: " + " ".join(f"{value:.1f}" for value in found.values()))
            print(f"{corner}: {len(found)} samples, delta mean {mean:.1f} ps, sigma {sigma:.1f} ps, "
                  f"mean plus 3 sigma {targets[corner]:.1f} ps")
    except BenchError as error:
        print(f"trim deltas: {error}", file=sys.stderr)
        return 1
    worst = max(targets, key=targets.get)
    print(f"guard target {targets[worst]:.1f} ps, from {worst}")
    return 0


def main():
    folder, header, netlist, vdd = read_decks.bench_run()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    kind = os.environ.get("TRIM_DECK", "reduced")
    try:
        if kind not in DECKS:
            raise BenchError(f"TRIM_DECK={kind!r} is not one of {', '.join(DECKS)}")
        (sample_run if sample else corner_run)(folder, header, netlist, vdd, corner, kind)
    except (BenchError, trim_search.RejectedDie, waves.WaveError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"]:
        sys.exit(compare_main(sys.argv[2:]))
    if sys.argv[1:2] == ["deltas"]:
        sys.exit(deltas_main(sys.argv[2:]))
    sys.exit(main())
