import os
import pathlib
import re
import shutil
import subprocess
import sys

from read_decks import DEFAULT_CODE

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bist"
MODEL = ROOT / "model" / "linebuf.sv"
CELL_FAULTS = ROOT / "tests" / "cases" / "cell_faults"
CONTROLLER = [ROOT / "rtl" / "march_controller.sv", ROOT / "rtl" / "linebuf_test.sv"]
TOP = ROOT / "rtl" / "linebuf_top.sv"

SLOW_READ = "+t_latch_ns=2.33"  # read access of 3.99 ns at code 2 with the typical defaults, just inside the limit

# name, test_trim, expected result, tests in a row, model plusargs
SCENARIOS = [
    ("good", DEFAULT_CODE, "pass", 2, []),
    ("slow_read", DEFAULT_CODE, "pass", 1, [SLOW_READ]),
    ("trim_zero", 0, "fail", 1, []),
]

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (-?\d+)")
LAST_LINE = "end = 1"


class BenchError(RuntimeError):
    pass


def parse(log, names):
    """Figures of one simulation log, which must end with LAST_LINE and hold every name asked for."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if not lines or lines[-1] != LAST_LINE:
        raise BenchError("the simulation did not print its last line")
    figures = {}
    for line in lines[:-1]:
        if line.startswith("note: "):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        if match[1] in figures:
            raise BenchError(f"{match[1]} printed twice")
        figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("missing from the log: " + ", ".join(missing))
    return figures


def run(command, folder):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {(result.stderr or result.stdout).strip()}")
    return result.stdout


def compile_bench(testbench, sources, output, folder):
    for source in [testbench, *sources]:
        if not source.is_file():
            raise BenchError(f"missing file: {source}")
    run(["iverilog", "-g2012", "-o", output, testbench, *sources], folder)


def simulate(image, plusargs, names, folder, log_name):
    log = run(["vvp", "-n", image, *plusargs], folder)
    (folder / log_name).write_text(log)
    for line in log.splitlines():
        if line.startswith("note: "):
            print(f"{log_name}: {line[6:]}", file=sys.stderr)
    return parse(log, names)


def plant(patch, folder):
    """A copy of the model in folder with one cell-fault patch applied."""
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "model").mkdir(parents=True)
    shutil.copy(MODEL, folder / "model" / "linebuf.sv")
    run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-d", folder, "-i", patch], folder)
    copy = folder / "model" / "linebuf.sv"
    if copy.read_text() == MODEL.read_text():
        raise BenchError(f"{patch.name} changed nothing")
    return copy


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    march_tb = BENCH / "march_tb.sv"
    failures = 0

    # GOOD MODEL
    compile_bench(march_tb, [*CONTROLLER, TOP, MODEL], "good.vvp", folder)
    for name, code, expect, tests, plusargs in SCENARIOS:
        figures = simulate("good.vvp", [f"+test_trim={code}", f"+expect={expect}", f"+tests={tests}", *plusargs],
                           ["bist_pass", "failures"], folder, f"{name}.log")
        failures += figures["failures"]
        print(f"{name}_pass = {figures['bist_pass']}")

    # CELL FAULTS
    # A planted fault that the test misses is printed as a miss and not counted as a failure.
    patches = sorted(CELL_FAULTS.glob("*.patch"))
    if not patches:
        raise BenchError(f"no cell faults in {CELL_FAULTS}")
    misses = []
    for patch in patches:
        name = patch.stem
        model = plant(patch, folder / "cell_faults" / name)
        image = f"cell_faults/{name}/march.vvp"
        compile_bench(march_tb, [*CONTROLLER, TOP, model], image, folder)
        figures = simulate(image, [f"+test_trim={DEFAULT_CODE}", "+expect=any"], ["bist_done", "bist_pass", "failures"],
                           folder, f"cell_fault_{name}.log")
        failures += figures["failures"]
        flagged = int(figures["bist_done"] == 1 and figures["bist_pass"] == 0)
        if not flagged:
            misses.append(name)
        print(f"cell_fault_{name}_flagged = {flagged}")
    for name in misses:
        print(f"listed miss: cell fault {name} passes the March C- test", file=sys.stderr)

    # RESET
    compile_bench(BENCH / "reset_tb.sv", [*CONTROLLER, MODEL], "reset.vvp", folder)
    reset = simulate("reset.vvp", [], ["unknown_outputs"], folder, "reset.log")

    print(f"cell_faults_missed = {len(misses)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    if "SIGNOFF_DIR" in os.environ:
        run_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        run_folder = pathlib.Path(sys.argv[1])
    else:
        sys.exit("usage: bist_bench.py RUN_FOLDER (or set SIGNOFF_DIR)")
    try:
        main(run_folder.resolve())
    except (BenchError, OSError) as error:
        sys.exit(f"bist bench: {error}")
