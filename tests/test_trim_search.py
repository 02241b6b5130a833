import pathlib

import pytest

import trim_search
from trim_search import RejectedDie, choose, read_log

CASES = pathlib.Path(__file__).parent / "cases" / "trim"


def log(*passed_codes, failing=None):
    lines = [f"{code} pass" for code in passed_codes]
    if failing is not None:
        lines.append(f"{failing} fail")
    return "\n".join(lines)


# STEP DIRECTION AND GUARD STEP

def test_guard_step_is_one_above_last_pass():
    assert choose(read_log(log(7, 6, 5, 4, failing=3))) == 5


def test_guard_step_moves_with_the_failing_code():
    assert choose(read_log(log(7, 6, failing=5))) == 7
    assert choose(read_log(log(7, 6, 5, 4, 3, 2, 1, failing=0))) == 2


def test_steps_down_not_up():
    with pytest.raises(RejectedDie, match="steps to code 6"):
        choose(read_log("7 pass\n8 pass\n"))
    with pytest.raises(RejectedDie, match="steps to code 7"):
        choose(read_log("0 pass\n1 fail\n"))


def test_skipped_code_is_rejected():
    with pytest.raises(RejectedDie):
        choose(read_log("7 pass\n5 fail\n"))


# REJECTED DIES

def test_top_code_failing_rejects():
    with pytest.raises(RejectedDie, match="top code 7 fails"):
        choose(read_log("7 fail\n"))


def test_last_pass_at_top_has_no_guard_step():
    with pytest.raises(RejectedDie, match="no guard step"):
        choose(read_log(log(7, failing=6)))


def test_pass_at_code_zero_rejects():
    with pytest.raises(RejectedDie, match="no code failed"):
        choose(read_log((CASES / "all_pass.log").read_text()))


def test_log_going_on_after_a_fail_rejects():
    with pytest.raises(RejectedDie, match="goes on"):
        choose(read_log("7 pass\n6 fail\n5 pass\n"))


@pytest.mark.parametrize("name", ["after_fail_repeats_fail.log", "fail_repeated.log"])
def test_log_going_on_to_a_copy_of_the_failing_line_rejects(name):
    # Each log goes on after its first failing code 5 and ends on a copy of that line.
    with pytest.raises(RejectedDie, match="goes on after the first failing code 5"):
        choose(read_log((CASES / name).read_text()))


def test_empty_log_rejects():
    with pytest.raises(RejectedDie, match="empty"):
        read_log((CASES / "empty.log").read_text())


def test_garbled_log_rejects():
    with pytest.raises(RejectedDie, match="line 3"):
        read_log((CASES / "garbled.log").read_text())


# COMMAND LINE

def test_command_prints_code(capsys):
    assert trim_search.main([str(CASES / "typical.log")]) == 0
    assert capsys.readouterr().out.strip() == "trim_code = 5"


def test_command_fails_on_missing_log(capsys):
    assert trim_search.main([str(CASES / "no_such.log")]) == 1
    assert "trim_code" not in capsys.readouterr().out


def test_command_fails_on_garbled_log(capsys):
    assert trim_search.main([str(CASES / "garbled.log")]) == 1
    assert "trim_code" not in capsys.readouterr().out
