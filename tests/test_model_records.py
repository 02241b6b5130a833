import pathlib
import shutil
import subprocess

import pytest

import model_records
import trim_search

CASES = pathlib.Path(__file__).parent / "cases" / "model_records"
TT = ["+t_enable_ns=0.64", "+t_wordline_ns=0.47", "+c_bitline_ff=35.2", "+v_swing_v=0.784", "+i_read_ua=50.3",
      "+t_sae_base_ns=0.76", "+t_step_ns=0.144", "+t_sae_code0_ns=0.55", "+m_f_ns=0.155", "+t_latch_ns=0.286"]


def trim_run(tmp_path, case):
    folder = tmp_path / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")
    return tmp_path


def test_the_trim_bench_code_is_read_from_its_log(tmp_path):
    assert model_records.transistor_code(trim_run(tmp_path, "trim_tt.log"), "tt") == {"trim_code": 4, "first_fail_code": 2}


def test_a_code_printed_twice_is_refused(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.transistor_code(trim_run(tmp_path, "trim_twice.log"), "tt")


def test_a_missing_trim_run_is_refused(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.transistor_code(tmp_path, "tt")


def test_a_garbled_parameter_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "CORNERS_DIR", tmp_path)
    shutil.copy(CASES / "garbled.args", tmp_path / "tt.args")
    with pytest.raises(model_records.RecordError):
        model_records.corner_arguments("tt")


def test_corner_files_come_from_the_model_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "CORNERS_DIR", tmp_path / "corners")
    run = tmp_path / "run"
    for corner in model_records.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        (run / "spec" / "model" / corner / "model.args").write_text("\n".join(TT) + "\n")
    model_records.write_corners(run)
    assert model_records.corner_arguments("fs_hot") == TT


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_the_tester_loop_stops_at_the_first_failing_code(tmp_path):
    image = model_records.compile_tester(tmp_path)
    # margin(code) = 0.64 + 0.76 + 0.144 code - (0.64 + 0.47 + 35.2 x 0.784 / 50.3) = 0.144 code - 0.259 ns,
    # so an m_f of 0.4 ns passes codes 7 to 5 and fails code 4
    slow_latch = TT[:-2] + ["+m_f_ns=0.4", TT[-1]]
    log = model_records.tester_loop(image, slow_latch, tmp_path / "pass.log", every_code=False)
    assert log == [(7, True), (6, True), (5, True), (4, False)]
    assert trim_search.choose(log) == 6
    every = model_records.tester_loop(image, slow_latch, tmp_path / "every.log", every_code=True)
    assert [code for code, _ in every] == list(range(7, -1, -1))
    assert [code for code, passed in every if passed] == [7, 6, 5]


@pytest.mark.skipif(not shutil.which("iverilog") or not shutil.which("patch"), reason="needs Icarus and patch")
def test_the_tester_never_reads_a_stale_flag(tmp_path):
    # A controller copy whose start leaves bist_done high: the tester never sees it low, so it writes no line.
    (tmp_path / "rtl").mkdir()
    shutil.copy(model_records.ROOT / "rtl" / "march_controller.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-d", str(tmp_path), "-i", str(CASES / "stale_flags.patch")],
                   check=True, capture_output=True)
    sources = [tmp_path / "rtl" / "march_controller.sv" if source.name == "march_controller.sv" else source
               for source in model_records.SOURCES]
    image = model_records.compile_tester(tmp_path, sources)
    with pytest.raises(model_records.RecordError, match="stopped"):
        model_records.tester_loop(image, TT, tmp_path / "pass.log", every_code=False)
