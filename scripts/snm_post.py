import math
import os
import pathlib
import sys

FIGURES = (("hold_snm_mv", "hold"), ("read_snm_mv", "read"), ("wp_read_snm_mv", "write_port"))
COLUMNS = ("time", "v(sweep)", "v(vdd)", "v(xc.q)", "v(xc.qb)")
FORCING_TOLERANCE = 1e-3  # volts off the line q - qb = c
SWEEP_TOLERANCE = 1e-9  # of vdd, between the two half-curves


class CurveError(ValueError):
    pass


def read_curve(path):
    """Columns of one wrdata file of the snm bench, as lists by name."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    header = lines[0].split()
    if tuple(header) != COLUMNS:
        raise CurveError(f"{path}: columns {header}, expected {list(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}: line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 100:
        raise CurveError(f"{path}: {len(rows)} points, a sweep has several hundred")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def butterfly_snm(forced_q, forced_qb):
    """Side of the largest square in the smaller lobe, in volts, from the two forced half-curves."""
    # Both files are interpolated onto one time grid, so their c values differ by rounding alone
    sweep = forced_q["v(sweep)"]
    other = forced_qb["v(sweep)"]
    if len(sweep) != len(other) or any(abs(a - b) > SWEEP_TOLERANCE for a, b in zip(sweep, other)):
        raise CurveError("the two half-curves are not on the same sweep")
    vdd = forced_q["v(vdd)"][0]
    if vdd <= 0 or any(value != vdd for value in forced_q["v(vdd)"] + forced_qb["v(vdd)"]):
        raise CurveError("the supply is not one constant voltage")

    for name, curve in (("q", forced_q), ("qb", forced_qb)):
        for step, q, qb in zip(sweep, curve["v(xc.q)"], curve["v(xc.qb)"]):
            if abs(q - qb - step * vdd) > FORCING_TOLERANCE:
                raise CurveError(f"the forced-{name} curve is off the line q - qb = c at c = {step * vdd:.4f} V")

    # The forced node must run past both rails, or the sweep missed a stable point
    q_forced = forced_q["v(xc.q)"]
    qb_forced = forced_qb["v(xc.qb)"]
    if not (q_forced[0] < 0 < vdd < q_forced[-1] and qb_forced[-1] < 0 < vdd < qb_forced[0]):
        raise CurveError("a forced node does not span the rails, so a file is swapped or the sweep is short")

    # Along a line of slope 1 the gap in q + qb is twice the side of the square. Past the stable
    # points the two curves part again, so only points with both forced nodes between the rails count.
    gaps = [
        (q_a + qb_a) - (q_b + qb_b)
        for q_a, qb_a, q_b, qb_b in zip(q_forced, forced_q["v(xc.qb)"], forced_qb["v(xc.q)"], qb_forced)
        if 0 <= q_a <= vdd and 0 <= qb_b <= vdd
    ]
    if len(gaps) < 3:
        raise CurveError("no points with both forced nodes between the rails")
    return min(max(gaps), -min(gaps)) / 2


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not pathlib.Path(folder).is_dir():
        print(f"snm_post: no run folder {folder!r}", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder)
    try:
        figures = []
        for name, prefix in FIGURES:
            snm = butterfly_snm(read_curve(folder / f"{prefix}_q.txt"), read_curve(folder / f"{prefix}_qb.txt"))
            figures.append((name, snm))
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    for name, snm in figures:
        print(f"{name} = {snm * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
