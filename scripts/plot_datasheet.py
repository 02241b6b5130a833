import csv
import pathlib
import re
import sys

import snm_post
from read_decks import DEFAULT_CODE

ROOT = pathlib.Path(__file__).resolve().parents[1]
USAGE = """usage: plot_datasheet.py [SIGNOFF_FOLDER [OUTPUT_FOLDER]]

Draws doc/butterfly.png, doc/read_access.png and doc/sense_margin.png from a finished
signoff run of signoff/linebuf.toml (default build/signoff/linebuf, output doc/).
Needs matplotlib (python3 -m pip install matplotlib) and the run's snm, macro and trim folders."""

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
CODES = range(8)
READ_ACCESS_LIMIT_NS = 4.0
SENSE_MARGIN_LIMIT_PS = 150.0
BUTTERFLY_SAMPLES = 5
DPI = 100


class InputError(ValueError):
    pass


def figures_in(path):
    """The name = value lines of a bench's log, as floats by name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: {line.strip()!r} is not a number") from None
    return found


def require(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


# SNM CURVES
def worst_snm_location(folder):
    """Corner, temperature and supply of the lowest hold SNM in the run's values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as table:
            rows = [row for row in csv.DictReader(table) if row.get("row") == "hold_snm"]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not rows:
        raise InputError(f"{path}: no hold_snm rows")
    try:
        worst = min(rows, key=lambda row: float(row["value"]))
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{path}: a hold_snm value is missing or not a number") from None
    match = re.match(r"(\w+) temp=(\S+) vdd=([\d.]+),", worst["where"] or "")
    if not match:
        raise InputError(f"{path}: cannot read the place {worst['where']!r}")
    return match.groups()


def butterfly_samples(folder):
    corner, temp, vdd = worst_snm_location(folder)
    runs = sorted((folder / "spec" / "snm").glob(f"{corner}_temp_{temp}_vdd_{vdd}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise InputError(f"{folder / 'spec' / 'snm'}: no sample runs at {corner}, {temp} C, {vdd} V")
    samples = []
    try:
        for run in runs:
            curves = {prefix: (snm_post.read_curve(run / f"{prefix}_q.txt"), snm_post.read_curve(run / f"{prefix}_qb.txt"))
                      for prefix in ("hold", "read")}
            snm = {prefix: snm_post.butterfly_snm(*pair) * 1000 for prefix, pair in curves.items()}
            samples.append((int(run.name.rsplit("_", 1)[1]), curves, snm))
    except snm_post.CurveError as error:
        raise InputError(str(error)) from None

    # The lowest and highest hold SNM and three between them, spread by rank
    ranked = sorted(samples, key=lambda sample: sample[2]["hold"])
    picks = sorted({round(index * (len(ranked) - 1) / (BUTTERFLY_SAMPLES - 1)) for index in range(BUTTERFLY_SAMPLES)})
    return (corner, temp, float(vdd), len(samples)), [ranked[index] for index in picks]


# MACRO AND TRIM LOGS
def read_path(folder):
    names = ("errors", "read_enable_ns", "read_wordline_ns", "read_sae_ns", "read_access_ns")
    path_by_corner = {}
    for corner in CORNERS:
        log = folder / "spec" / "macro" / corner / "post.log"
        values = dict(zip(names, require(figures_in(log), names, log)))
        if values["errors"] != 0:
            raise InputError(f"{log}: {values['errors']:.0f} wrong bits, so its read access is no datasheet figure")
        path_by_corner[corner] = values
    return path_by_corner


def trim_margins(folder):
    margins = {}
    for corner in CORNERS:
        log = folder / "spec" / "trim" / corner / "command.log"
        found = figures_in(log)
        names = [f"margin_code{code}_ps" for code in CODES] + [f"pass_code{code}" for code in CODES]
        values = require(found, names + ["trim_code", "m_f_ps"], log)
        margins[corner] = {"margin": values[:8], "pass": [value == 1 for value in values[8:16]],
                           "code": int(values[16]), "m_f": values[17]}
    return margins


# PLOTS
def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})


def plot_butterfly(pyplot, place, samples, path):
    corner, temp, vdd, count = place
    figure, axes = pyplot.subplots(1, 2, figsize=(7.0, 3.6), sharey=True)
    for axis, prefix, title in zip(axes, ("hold", "read"), ("hold", "read wordline high")):
        for number, curves, snm in samples:
            forced_q, forced_qb = curves[prefix]
            line, = axis.plot(forced_q["v(xc.q)"], forced_q["v(xc.qb)"], linewidth=0.8)
            axis.plot(forced_qb["v(xc.q)"], forced_qb["v(xc.qb)"], linewidth=0.8, color=line.get_color(),
                      label=f"sample {number}, {snm[prefix]:.0f} mV")
        axis.set_xlim(-0.05, vdd + 0.05)
        axis.set_ylim(-0.05, vdd + 0.05)
        axis.set_aspect("equal")
        axis.set_xlabel("q (V)")
        axis.set_title(title, fontsize=10)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_ylabel("qb (V)")
    figure.suptitle(f"Bitcell butterfly curves, schematic, {corner} at {temp} C and {vdd:.2f} V "
                    f"({len(samples)} of {count} samples)", fontsize=10)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def plot_read_access(pyplot, path_by_corner, path):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    rows = range(len(CORNERS))
    access = [path_by_corner[corner]["read_access_ns"] for corner in CORNERS]
    axis.barh(rows, access, height=0.55, color="#8fb3d9", label="clock to rdata (read access)")
    for name, marker, label in (("read_enable_ns", "o", "to ren_en"), ("read_wordline_ns", "s", "to read wordline"),
                                ("read_sae_ns", "^", "to sae")):
        axis.plot([path_by_corner[corner][name] for corner in CORNERS], rows, marker, color="#1f3b5c",
                  markersize=5, linestyle="none", fillstyle="none", label=label)
    for row, value in zip(rows, access):
        axis.annotate(f"{value:.2f} ns", (value, row), xytext=(4, -3), textcoords="offset points", fontsize=8)
    axis.axvline(READ_ACCESS_LIMIT_NS, color="#c0392b", linestyle="--", linewidth=1.2)
    axis.annotate(f"limit {READ_ACCESS_LIMIT_NS:.1f} ns", (READ_ACCESS_LIMIT_NS, 0), xytext=(4, -3),
                  textcoords="offset points", fontsize=8, color="#c0392b")
    axis.set_yticks(list(rows), CORNERS)
    axis.invert_yaxis()
    axis.set_xlim(0, READ_ACCESS_LIMIT_NS * 1.15)
    axis.set_xlabel("time from the clock's rising edge (ns), latest over every read")
    axis.set_title(f"Read access at the default code {DEFAULT_CODE}, extracted leaves, macro bench", fontsize=10)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=4, frameon=False)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def plot_sense_margin(pyplot, margins, path):
    figure, axis = pyplot.subplots(figsize=(6.0, 3.6))
    for corner in CORNERS:
        found = margins[corner]
        line, = axis.plot(list(CODES), found["margin"], linewidth=1.0, label=f"{corner}, chosen code {found['code']}")
        color = line.get_color()
        passed = [code for code in CODES if found["pass"][code]]
        failed = [code for code in CODES if not found["pass"][code]]
        axis.plot(passed, [found["margin"][code] for code in passed], "o", color=color, markersize=4)
        axis.plot(failed, [found["margin"][code] for code in failed], "o", color=color, markersize=4, fillstyle="none")
        axis.plot(found["code"], found["margin"][found["code"]], "*", color=color, markersize=11)
    axis.axhline(SENSE_MARGIN_LIMIT_PS, color="#c0392b", linestyle="--", linewidth=1.2)
    axis.annotate(f"limit {SENSE_MARGIN_LIMIT_PS:.0f} ps", (7, SENSE_MARGIN_LIMIT_PS), xytext=(0, 4),
                  textcoords="offset points", ha="right", fontsize=8, color="#c0392b")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.axvline(DEFAULT_CODE, color="grey", linestyle=":", linewidth=1.2)
    axis.annotate(f"default code {DEFAULT_CODE}", (DEFAULT_CODE, axis.get_ylim()[1]), xytext=(4, -12),
                  textcoords="offset points", fontsize=8, color="grey")
    axis.set_xticks(list(CODES))
    axis.set_xlabel("trim code (lower clocks the latch earlier)")
    axis.set_ylabel("sense margin (ps)")
    axis.set_title("Sense margin by code, extracted leaves, trim bench\n"
                   "filled: read right, hollow: read wrong, star: code that the search chooses", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def main(argv):
    if len(argv) > 3 or any(argument.startswith("-") for argument in argv[1:]):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        print(f"plot_datasheet: matplotlib is not installed\n\n{USAGE}", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) > 1 else ROOT / "build" / "signoff" / "linebuf")
    output = pathlib.Path(argv[2] if len(argv) > 2 else ROOT / "doc")
    if not folder.is_dir():
        print(f"plot_datasheet: no signoff folder {folder}\n\n{USAGE}", file=sys.stderr)
        return 1

    # Every input is read before anything is drawn, so a bad run leaves the old plots in place
    try:
        place, samples = butterfly_samples(folder)
        path_by_corner = read_path(folder)
        margins = trim_margins(folder)
    except InputError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    plot_butterfly(pyplot, place, samples, output / "butterfly.png")
    plot_read_access(pyplot, path_by_corner, output / "read_access.png")
    plot_sense_margin(pyplot, margins, output / "sense_margin.png")
    for name in ("butterfly", "read_access", "sense_margin"):
        print(f"wrote {output / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
