"""Runs the trim, guard and macro benches at their time step and at a quarter of it, and compares their time figures.

    step_check.py OUT [JOBS]            both runs at tt, ss_cold, ff_hot and fs_hot, into OUT/base and OUT/quarter,
                                        then the comparison, printed and written to OUT/step_check.txt
    step_check.py quarter OUT [JOBS]    the quarter-step run alone, into OUT/quarter
    step_check.py compare BASE QUARTER  compares two finished runs (signoff sim --out folders, or build/signoff/NAME)

--corners A,B and --benches A,B before the other arguments take some of the corners or benches, in every mode.

It exits 1 when a time figure moves by more than 10 ps, a decision moves at all, or a figure is missing.
"""
import pathlib
import re
import shutil
import subprocess
import sys

import trim_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ("trim", "guard", "macro")
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")  # ff_hot has the smallest guard at the default code
TOLERANCE_PS = 10.0
EXACT = re.compile(r"(trim_code|first_fail_code|pass_code\d+|errors)$")  # decisions that must not move at all

# The lines that set each bench's time step, as (file, pattern); the value's group is divided by four.
STEPS = (("scripts/read_decks.py", r"(?m)^STEP = (\S+)"),
         ("scripts/read_decks.py", r"(?m)^LATCH_STEP = (\S+)"),
         ("benches/macro.sp", r"(?m)^tran (\S+) 532n$"),)


class StepCheckError(RuntimeError):
    pass


def quartered(text, pattern):
    """text with the one value that pattern's group captures divided by four."""
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        raise StepCheckError(f"{pattern!r} matches {len(found)} lines, not one")
    match = found[0]
    word = match[1]
    number = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(p?)", word)
    if not number:
        raise StepCheckError(f"the step {word!r} is not a number")
    value = float(number[1]) / 4
    return text[:match.start(1)] + f"{value:.6g}{number[2]}" + text[match.end(1):]


def quarter_tree(folder):
    """A copy of the committed tree and its build with every time step at a quarter."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    shutil.copytree(ROOT / "build" / "netlist", folder / "build" / "netlist")
    shutil.copytree(ROOT / "build" / "layout", folder / "build" / "layout")
    for name, pattern in STEPS:
        path = folder / name
        path.write_text(quartered(path.read_text(), pattern))
    # A quarter step takes two to four times as long, so every time-out of the copy is tripled
    configuration = folder / "signoff" / "linebuf.toml"
    configuration.write_text("patience = 3\n" + configuration.read_text())
    return folder


def start(tree, out, jobs, corners=CORNERS, benches=BENCHES):
    command = ["signoff", "sim", "signoff/linebuf.toml", *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    out.mkdir(parents=True, exist_ok=True)
    with open(out.with_suffix(".log"), "w") as log:
        return subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)


PRINTED = ("command.log", "post.log")  # a command bench's output, and a deck's post script's


def values(out, corners=CORNERS, benches=BENCHES):
    """{(bench, corner): {figure: value}} from what each run printed."""
    found = {}
    for bench in benches:
        for corner in corners:
            folder = pathlib.Path(out) / "spec" / bench / corner
            paths = [folder / name for name in PRINTED if (folder / name).exists()]
            if not paths:
                raise StepCheckError(f"no printed figures in {folder}")
            try:
                found[(bench, corner)] = trim_bench.figures(paths[0])
            except trim_bench.BenchError as error:
                raise StepCheckError(str(error)) from None
    return found


def in_ps(name, value):
    if name.endswith("_ps"):
        return value
    if name.endswith("_ns"):
        return value * 1e3
    return None


def compare(base, quarter, corners=CORNERS, benches=BENCHES):
    """Lines of the comparison, and the problems: a time figure that moves by more than TOLERANCE_PS, a decision
    that moves at all, or a figure that one run lacks."""
    lines, problems = [], []
    for bench in benches:
        for corner in corners:
            one, two = base.get((bench, corner)), quarter.get((bench, corner))
            if one is None or two is None:
                problems.append(f"{bench} at {corner}: no figures in the {'base' if one is None else 'quarter'} run")
                continue
            for name in sorted(set(one) | set(two)):
                if name not in one or name not in two:
                    problems.append(f"{bench}.{name} at {corner}: missing in the {'base' if name not in one else 'quarter'} run")
                    continue
                if EXACT.search(name):
                    lines.append(f"{bench:6} {corner:8} {name:32} {one[name]:>10.6g} {two[name]:>10.6g}")
                    if one[name] != two[name]:
                        problems.append(f"{bench}.{name} at {corner}: {one[name]:g} against {two[name]:g} at a quarter step")
                    continue
                first, second = in_ps(name, one[name]), in_ps(name, two[name])
                if first is None:
                    continue
                moved = first - second
                lines.append(f"{bench:6} {corner:8} {name:32} {first:>10.1f} {second:>10.1f} {moved:>+8.1f} ps")
                if not abs(moved) <= TOLERANCE_PS:
                    problems.append(f"{bench}.{name} at {corner}: {first:.1f} ps against {second:.1f} ps at a quarter step")
    return lines, problems


def report(base, quarter, out, corners=CORNERS, benches=BENCHES):
    lines, problems = compare(values(base, corners, benches), values(quarter, corners, benches), corners, benches)
    text = "\n".join([f"base: {base}", f"quarter: {quarter}", "",
                      f"{'bench':6} {'corner':8} {'figure':32} {'step':>10} {'quarter':>10}", *lines, "",
                      *[f"step check: {problem}" for problem in problems],
                      "step check: " + ("FAIL" if problems else "PASS"), ""])
    (out / "step_check.txt").write_text(text)
    print(text, end="")
    return 1 if problems else 0


def main(arguments):
    try:
        chosen = {"--corners": CORNERS, "--benches": BENCHES}
        while arguments[:1] and arguments[0] in chosen and len(arguments) > 1:
            known = chosen[arguments[0]]
            picked = tuple(arguments[1].split(","))
            unknown = [each for each in picked if each not in known]
            if unknown:
                raise StepCheckError(f"{', '.join(unknown)} is not one of {', '.join(known)}")
            chosen[arguments[0]] = picked
            arguments = arguments[2:]
        corners, benches = chosen["--corners"], chosen["--benches"]
        if arguments[:1] == ["compare"] and len(arguments) == 3:
            base, quarter = (pathlib.Path(each).resolve() for each in arguments[1:])
            return report(base, quarter, quarter.parent, corners, benches)
        only_quarter = arguments[:1] == ["quarter"]
        arguments = arguments[1:] if only_quarter else arguments
        if len(arguments) not in (1, 2):
            print(__doc__, file=sys.stderr)
            return 2
        out = pathlib.Path(arguments[0]).resolve()
        jobs = int(arguments[1]) if len(arguments) == 2 else 3
        runs = [start(quarter_tree(out / "tree"), out / "quarter", jobs, corners, benches)]
        if not only_quarter:
            runs.append(start(ROOT, out / "base", jobs, corners, benches))
        codes = [run.wait() for run in runs]
        if any(codes):
            print(f"step check: signoff sim exited {codes}; comparing what was printed", file=sys.stderr)
        if only_quarter:
            return 1 if any(codes) else 0
        return report(out / "base", out / "quarter", out, corners, benches) or (1 if any(codes) else 0)
    except (StepCheckError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"step check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
