"""m_f with the 15 idle columns lumped (as the trim and model benches run it) against m_f with them whole, outside CI.

    mf_compare.py RUN [OUT]

RUN is a signoff output folder whose spec/trim/CORNER/ holds the header.spice and cells.spice of a trim run at each
sign-off corner. Each corner's two bisections run in their own folder under OUT, one process each.
"""
import concurrent.futures
import pathlib
import sys

import read_decks
import trim_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98, "sf_cold": 1.62, "fs_hot": 1.62}
TOLERANCE_PS = 10  # two bisection steps of MF_WINDOW / 2**MF_STEPS


def smallest_margin(run, out, corner, idle):
    source = run / "spec" / "trim" / corner
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise read_decks.BenchError(f"missing {path}")
    folder = out / f"{corner}_{idle}"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner]
    trip = read_decks.trip_point(folder, header, netlist, vdd)
    return trim_bench.smallest_margin(folder, header, netlist, vdd, trip, idle=idle)


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    run = pathlib.Path(arguments[0]).resolve()
    out = (pathlib.Path(arguments[1]) if len(arguments) == 2 else ROOT / "build" / "mf_compare").resolve()
    jobs = [(corner, idle) for corner in CORNERS for idle in ("whole", "lumped")]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {job: pool.submit(smallest_margin, run, out, *job) for job in jobs}
        try:
            found = {job: future.result() * 1e12 for job, future in futures.items()}
        except (read_decks.BenchError, OSError) as error:
            print(f"m_f compare: {error}", file=sys.stderr)
            return 1
    print(f"{'corner':8} {'whole (ps)':>10} {'lumped (ps)':>11} {'difference':>10}")
    worst = 0.0
    for corner in CORNERS:
        whole, lumped = found[(corner, "whole")], found[(corner, "lumped")]
        worst = max(worst, abs(lumped - whole))
        print(f"{corner:8} {whole:10.1f} {lumped:11.1f} {lumped - whole:10.1f}")
    print(f"largest_difference_ps = {worst:.1f}")
    return 0 if worst <= TOLERANCE_PS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
