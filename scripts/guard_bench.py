import pathlib
import sys

import read_decks
import trim_bench
import waves
from read_decks import DEFAULT_CODE, BenchError, deck, simulate, trip_point

# The read of ones at the default code follows a read of zeros at the code above, as in the search and in a mismatch
# sample, so the margin carries the same code change. Nothing after it moves that read.
READS = trim_bench.sample_schedule(DEFAULT_CODE)[:2]


def guard_read(folder, header, netlist, vdd, trip):
    """The default code's figures from the two reads: wrong bits, margin, latest crossing and its column."""
    simulate(folder, "guard", deck(header, netlist, READS))
    found = trim_bench.measure(waves.read(folder / "trim.dat"), READS, vdd, trip)
    found[DEFAULT_CODE]["errors"] = sum(each["errors"] for each in found.values())
    return found[DEFAULT_CODE]


def corner_run(folder, header, netlist, vdd):
    trip = trip_point(folder, header, netlist, vdd)
    print(f"trip_point_mv = {trip * 1e3:.6g}")
    print(f"default_code = {DEFAULT_CODE}")
    found = guard_read(folder, header, netlist, vdd, trip)
    print(f"default_code_errors = {found['errors']}")
    if found["errors"]:
        raise BenchError(f"the reads at the default code {DEFAULT_CODE} came back wrong, so there is no guard")
    m_f = trim_bench.smallest_margin(folder, header, netlist, vdd, trip)
    print(f"latest_crossing_ps = {found['latest'] * 1e12:.6g}")
    print(f"last_column = {found['last_column']}")
    print(f"default_margin_ps = {found['margin'] * 1e12:.6g}")
    print(f"m_f_ps = {m_f * 1e12:.6g}")
    print(f"default_guard_ps = {(found['margin'] - m_f) * 1e12:.6g}")


# GUARD OVER THE CORNERS

GUARD_SPREAD_LIMIT_PS = 150


def guards(folder, corners):
    """Each corner's guard at the default code from a finished run, and the spread of those guards."""
    found = {}
    for corner in corners:
        printed = trim_bench.figures(pathlib.Path(folder) / corner / "command.log")
        if "default_guard_ps" not in printed:
            raise BenchError(f"the run at {corner} printed no default_guard_ps")
        found[corner] = printed["default_guard_ps"]
    return found, max(found.values()) - min(found.values())


def guards_main(arguments):
    if len(arguments) < 2:
        print("usage: guard_bench.py guards RUNS CORNER...", file=sys.stderr)
        return 2
    try:
        found, spread = guards(arguments[0], arguments[1:])
    except BenchError as error:
        print(f"guards: {error}", file=sys.stderr)
        return 1
    for corner, value in found.items():
        print(f"{corner:8} {value:8.1f} ps")
    print(f"spread   {spread:8.1f} ps (at most {GUARD_SPREAD_LIMIT_PS} ps is the target)")
    return 0


# MAIN

def main():
    folder, header, netlist, vdd = read_decks.bench_run()
    try:
        corner_run(folder, header, netlist, vdd)
    except (BenchError, waves.WaveError) as error:
        print(f"guard bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["guards"]:
        sys.exit(guards_main(sys.argv[2:]))
    sys.exit(main())
