import pytest

import step_check
from step_check import StepCheckError


def figures(**changes):
    found = {}
    for bench in step_check.BENCHES:
        for corner in step_check.CORNERS:
            found[(bench, corner)] = {"margin_code3_ps": 240.0, "read_access_ns": 3.64, "trim_code": 4.0,
                                      "errors": 0.0, "data_bitline_ff": 35.2}
    for key, value in changes.items():
        name, corner = key.rsplit("__", 1)
        found[("trim", corner)][name] = value
    return found


# QUARTER STEP

def test_quarter_divides_only_the_matched_value():
    text = "STEP = 10e-12\nMF_STEP = 10e-12\n"
    assert step_check.quartered(text, r"(?m)^STEP = (\S+)") == "STEP = 2.5e-12\nMF_STEP = 10e-12\n"
    deck = ".option trtol=1\ntran 100p 532n\n"
    assert step_check.quartered(deck, step_check.STEPS[-1][1]) == ".option trtol=1\ntran 25p 532n\n"


def test_quarter_fails_on_no_match_two_matches_or_a_word():
    with pytest.raises(StepCheckError):
        step_check.quartered("STEP = 1e-11\n", r"(?m)^LATCH_STEP = (\S+)")
    with pytest.raises(StepCheckError):
        step_check.quartered("STEP = 1e-11\nSTEP = 1e-11\n", r"(?m)^STEP = (\S+)")
    with pytest.raises(StepCheckError):
        step_check.quartered("STEP = fine\n", r"(?m)^STEP = (\S+)")


# COMPARISON

def test_identical_runs_pass_and_capacitance_is_not_judged():
    lines, problems = step_check.compare(figures(), figures(data_bitline_ff__tt=40.0))
    assert problems == []
    assert any("read_access_ns" in line for line in lines)


def test_a_time_figure_that_moves_more_than_ten_ps_fails_in_either_direction():
    for moved in (250.5, 229.5):
        problems = step_check.compare(figures(), figures(margin_code3_ps__fs_hot=moved))[1]
        assert len(problems) == 1 and "margin_code3_ps at fs_hot" in problems[0]
    assert step_check.compare(figures(), figures(margin_code3_ps__fs_hot=249.5))[1] == []


def test_nanoseconds_are_judged_in_picoseconds():
    assert step_check.compare(figures(), figures(read_access_ns__ss_cold=3.649))[1] == []
    assert len(step_check.compare(figures(), figures(read_access_ns__ss_cold=3.652))[1]) == 1


def test_a_decision_may_not_move_at_all():
    problems = step_check.compare(figures(), figures(trim_code__tt=5.0))[1]
    assert problems == ["trim.trim_code at tt: 4 against 5 at a quarter step"]


def test_a_missing_figure_or_corner_fails():
    short = figures()
    del short[("trim", "tt")]["margin_code3_ps"]
    assert any("missing in the quarter run" in problem for problem in step_check.compare(figures(), short)[1])
    del short[("macro", "ss_cold")]
    assert any("macro at ss_cold" in problem for problem in step_check.compare(figures(), short)[1])


def write_runs(folder, text):
    for bench in step_check.BENCHES:
        for corner in step_check.CORNERS:
            path = folder / "spec" / bench / corner
            path.mkdir(parents=True)
            (path / ("command.log" if bench == "trim" else "post.log")).write_text(text)


def test_values_read_each_runs_printed_figures(tmp_path):
    write_runs(tmp_path, "note: a line that is no figure\nmargin_code3_ps = 178.452\nerrors = 0\n")
    found = step_check.values(tmp_path)
    assert found[("trim", "fs_hot")] == {"margin_code3_ps": 178.452, "errors": 0.0}
    assert found[("macro", "tt")]["margin_code3_ps"] == 178.452


def test_values_fail_on_a_missing_run_or_a_garbled_figure(tmp_path):
    with pytest.raises(StepCheckError):
        step_check.values(tmp_path)
    write_runs(tmp_path, "margin_code3_ps = fast\n")
    with pytest.raises(StepCheckError):
        step_check.values(tmp_path)


def test_compare_command_writes_its_verdict(tmp_path):
    base, quarter = tmp_path / "base", tmp_path / "quarter"
    write_runs(base, "margin_code3_ps = 178.452\nerrors = 0\n")
    write_runs(quarter, "margin_code3_ps = 176.184\nerrors = 0\n")
    assert step_check.main(["compare", str(base), str(quarter)]) == 0
    assert (tmp_path / "step_check.txt").read_text().endswith("step check: PASS\n")
    write_runs(tmp_path / "late", "margin_code3_ps = 160.0\nerrors = 0\n")
    assert step_check.main(["compare", str(base), str(tmp_path / "late")]) == 1
    assert "FAIL" in (tmp_path / "step_check.txt").read_text()


# CHOSEN CORNERS AND BENCHES

def test_compare_takes_only_the_chosen_corners_and_benches():
    found = {key: value for key, value in figures().items() if key == ("guard", "ff_hot")}
    lines, problems = step_check.compare(found, found, ("ff_hot",), ("guard",))
    assert not problems
    assert lines and all(line.startswith("guard  ff_hot") for line in lines)
    lines, problems = step_check.compare(found, found, ("ff_hot", "tt"), ("guard",))
    assert problems == ["guard at tt: no figures in the base run"]


def test_an_unknown_corner_or_bench_fails(tmp_path, capsys):
    assert step_check.main(["--corners", "ff_hot,nowhere", "compare", str(tmp_path), str(tmp_path)]) == 1
    assert step_check.main(["--benches", "snm", "compare", str(tmp_path), str(tmp_path)]) == 1
    assert "nowhere" in capsys.readouterr().err
