import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = "sky130hd/linebuf_test/base"
CORES = 2
DERATE = 0.05
CHECKS = ("setup", "hold")

# HOOKS
# The derate is set from the floorplan on, so that every repair sees it, and set again ahead of the final
# report, which is the one judged. write_sdc carries it from stage to stage.
DERATE_TCL = f"set_timing_derate -early {1 - DERATE:.2f}\nset_timing_derate -late {1 + DERATE:.2f}\n"

# The port budgets count from a register's clock pin once the tree is built, so the SDC is read again and the
# repair that the flow skips after the tree runs here.
POST_CTS_TCL = """\
set ::clock_tree_built 1
source $::env(LINEBUF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

CORNER_SLACK_TCL = """\
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "==== $check $corner"
    close $stream
    report_checks -path_delay $path_delay -scenes $corner -digits 3 >> $report
  }
}
"""

SECTION = re.compile(r"^==== (\S+) (\S+)\n", re.M)
SLACK = re.compile(r"^ *(\S+) +slack \((MET|VIOLATED)\)$", re.M)
PATH_CORNER = re.compile(r"^Corner: (\S+)$", re.M)
VIOLATION_LINES = (re.compile(r"violation type: .+"), re.compile(r"\tsrcs: .*"), re.compile(r"\tbbox = .+"))


class FlowError(RuntimeError):
    pass


def config_corners(text):
    found = re.findall(r"^export CORNERS *= *(.+)$", text, re.M)
    if len(found) != 1 or not found[0].split():
        raise FlowError("the flow configuration names no single CORNERS list")
    return found[0].split()


def corner_slacks(text):
    """{(check, corner): slack in ns} from the final report, one worst path a section."""
    parts = SECTION.split(text)
    if parts[0].strip():
        raise FlowError("the slack report has text ahead of its first section")
    found = {}
    for check, corner, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (check, corner) in found:
            raise FlowError(f"the slack report has two {check} sections for {corner}")
        slacks = SLACK.findall(body)
        if len(slacks) != 1:
            raise FlowError(f"{check} at {corner}: {len(slacks)} slack lines, not one")
        if PATH_CORNER.findall(body) != [corner]:
            raise FlowError(f"{check} at {corner}: the path is not timed at {corner}")
        value, verdict = slacks[0]
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} at {corner}: unreadable slack {value!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"{check} at {corner}: unreadable slack {value!r}")
        if value.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"{check} at {corner}: slack {value} marked {verdict}")

        # A miss of less than one printed digit reads -0.000, which a limit of 0 would pass.
        if verdict == "VIOLATED" and slack == 0:
            raise FlowError(f"{check} at {corner}: a violation too small for the printed digits")
        found[(check, corner)] = slack
    return found


def worst_slacks(text, corners):
    found = corner_slacks(text)
    expected = {(check, corner) for check in CHECKS for corner in corners}
    unmatched = sorted(expected ^ set(found))
    if unmatched:
        check, corner = unmatched[0]
        state = "lacks the" if (check, corner) in expected else "has an unexpected"
        raise FlowError(f"the slack report {state} section for {check} at {corner}")
    return {check: min(found[(check, corner)] for corner in corners) for check in CHECKS}


def route_violations(drc_text, metrics):
    """The router's final count, which must agree with its violation list."""
    for line in drc_text.splitlines():
        if not any(pattern.fullmatch(line) for pattern in VIOLATION_LINES):
            raise FlowError(f"unreadable line in the routing violation list: {line!r}")
    listed = len(re.findall(r"^violation type: ", drc_text, re.M))
    count = metrics.get("detailedroute__route__drc_errors")
    if type(count) is not int:
        raise FlowError(f"the router's metrics hold no violation count ({count!r})")
    if count != listed:
        raise FlowError(f"the router counts {count} violations and lists {listed}")
    return count


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_figures(work):
    corners = config_corners(read_text(CONFIG))
    slacks = worst_slacks(read_text(work / "reports" / STAGES / "6_corner_slack.rpt"), corners)
    try:
        metrics = json.loads(read_text(work / "logs" / STAGES / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the router's metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the router's metrics are not a JSON object")
    violations = route_violations(read_text(work / "reports" / STAGES / "5_route_drc.rpt"), metrics)
    return slacks["setup"], slacks["hold"], violations


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # A stale stage would let make skip it, so each run starts clean.
    for folder in ("logs", "objects", "reports", "results", "hooks"):
        shutil.rmtree(work / folder, ignore_errors=True)
    hooks = work / "hooks"
    hooks.mkdir(parents=True)
    for name, text in (("derate.tcl", DERATE_TCL), ("post_cts.tcl", POST_CTS_TCL),
                       ("corner_slack.tcl", CORNER_SLACK_TCL)):
        (hooks / name).write_text(text)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               f"PRE_FLOORPLAN_TCL={hooks / 'derate.tcl'}", f"POST_CTS_TCL={hooks / 'post_cts.tcl'}",
               f"PRE_FINAL_REPORT_TCL={hooks / 'derate.tcl'}",
               f"POST_FINAL_REPORT_TCL={hooks / 'corner_slack.tcl'}"]

    # Yosys's abc hangs under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped (make exit {result.returncode}), log {log}:\n{tail}")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(work)
        setup, hold, violations = read_figures(work)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow cost: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"{usage.ru_maxrss / 1024:.0f} MB peak")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
