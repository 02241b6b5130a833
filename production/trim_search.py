"""The production trim search, on the pass log that the tester writes for one die.

The pass log is plain text, one line for each code tried: the code and the March C- result at it, as
'CODE pass' or 'CODE fail', from bist_pass after bist_done. The tester starts at the top code, steps down
one code at a time and stops after the first failing code. Text after '#' and blank lines are ignored.
benches/bist/tester_tb.sv is the tester loop that writes it on the model. The search picks one guard step
above the last passing code, and rejects the die on a log that breaks these rules.

    trim_search.py PASS_LOG     prints trim_code = N, or exits 1 with the reason the die is rejected
"""
import re
import sys

TOP = 7
LINE = re.compile(r"(\d+)\s+(pass|fail)")


class RejectedDie(ValueError):
    """The log shows no usable code, so the die is rejected."""


def read_log(text):
    """Return [(code, passed)] in the order tried, for a log of lines 'CODE pass' or 'CODE fail'."""
    results = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.fullmatch(line.lower())
        if not match:
            raise RejectedDie(f"line {number} is not 'CODE pass' or 'CODE fail': {line!r}")
        results.append((int(match[1]), match[2] == "pass"))
    if not results:
        raise RejectedDie("the pass log is empty")
    return results


def choose(results):
    """Step down from the top code to the first failing read, then go one guard step above the last pass."""
    expected = TOP
    last_pass = None
    for position, (code, passed) in enumerate(results):
        if code != expected:
            raise RejectedDie(f"code {code} was tried where the search steps to code {expected}")
        if not passed:
            break
        last_pass = code
        expected -= 1
    else:
        # Code 0 is built to read wrong on every die, so a log that passes it shows a broken test, not a good die.
        raise RejectedDie("no code failed down to code 0")
    # The tester stops at the first failing code, so that line must be the log's last line by position.
    if position != len(results) - 1:
        raise RejectedDie(f"the log goes on after the first failing code {code}")
    if last_pass is None:
        raise RejectedDie(f"the top code {TOP} fails")
    if last_pass == TOP:
        raise RejectedDie(f"the last pass is the top code {TOP}, so there is no guard step above it")
    return last_pass + 1


def main(arguments):
    if len(arguments) != 1:
        print("usage: trim_search.py PASS_LOG", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as log:
            code = choose(read_log(log.read()))
    except (OSError, RejectedDie) as error:
        print(f"rejected: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
