import pathlib

import pytest

import bist_bench
from bist_bench import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "bist"
NAMES = ["bist_done", "bist_pass", "failures"]


def log(name):
    return (CASES / name).read_text()


def test_good_log():
    assert bist_bench.parse(log("good.log"), NAMES) == {"bist_done": 1, "bist_pass": 1, "failures": 0}


def test_garbled_log_fails():
    with pytest.raises(BenchError, match="unparsed"):
        bist_bench.parse(log("garbled.log"), NAMES)


def test_log_without_last_line_fails():
    with pytest.raises(BenchError, match="last line"):
        bist_bench.parse(log("truncated.log"), NAMES)


def test_log_without_failures_line_fails():
    with pytest.raises(BenchError, match="failures"):
        bist_bench.parse(log("no_failures.log"), NAMES)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        bist_bench.parse("", NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        bist_bench.parse("failures = 0\nfailures = 0\nend = 1\n", ["failures"])


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(BenchError):
        bist_bench.plant(CASES / "stale.patch", tmp_path / "stale")


def test_cell_faults_apply(tmp_path):
    patches = sorted(bist_bench.CELL_FAULTS.glob("*.patch"))
    assert patches
    for patch in patches:
        assert patch.read_text().startswith("Deliberate test bug")
        bist_bench.plant(patch, tmp_path / patch.stem)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  wire\nendmodule\n")
    with pytest.raises(BenchError):
        bist_bench.compile_bench(broken, [], "broken.vvp", tmp_path)
