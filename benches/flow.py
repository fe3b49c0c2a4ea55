# ----------------------------------------------------------------------------------------------
# flow.py: register through the stock flow, routed and timed
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"

FLOW_MINUTES   = 15
TIMING_MINUTES = 3
FLOW_FOLDERS   = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                  "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

# A slack this large means that nothing was timed.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


# ---- readers ---------------------------------------------------------------------------------

def read_variables(text, names=FLOW_VARIABLES):
    """Values printed by the flow's print-NAME targets, as "NAME: value" lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            if name in values:
                raise FlowError(f"the flow printed {name} twice")
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


def count_drc_report(text):
    """Violations in a detailed router's DRC report: one "violation type:" entry each."""
    count = 0
    located = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t":
            located += line.strip().startswith("bbox =")
        else:
            raise FlowError(f"unreadable line in the DRC report: {line.strip()[:80]}")
    if located != count:
        raise FlowError(f"the DRC report lists {count} violations but {located} locations")
    return count


def last_drt_count(text):
    """The router's last "Number of violations = N" in its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"the router's last violation count is unreadable: {counts[-1]!r}")
    return int(counts[-1])


def route_violations(report, log):
    """Violations left by the router, from its report and log, which must agree."""
    for path in (report, log):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    in_report = count_drc_report(Path(report).read_text())
    in_log = last_drt_count(Path(log).read_text())
    if in_report != in_log:
        raise FlowError(f"{report} lists {in_report} violations, "
                        f"but the router's log ends on {in_log}")
    return in_report


def read_slack(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    slack = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in slack:
            raise FlowError(f"the timer printed its worst {kind} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack: {value!r}") from None
        if not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
            raise FlowError(f"worst {kind} slack {value}: no path was timed")
        slack[kind] = number
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"the timer printed no worst {kind} slack")
    return slack["max"], slack["min"]


# ---- runs ------------------------------------------------------------------------------------

def tail(path, lines=25):
    text = Path(path).read_text(errors="replace").splitlines() if Path(path).is_file() else []
    return "\n".join(text[-lines:])


def run_flow(work, *targets):
    """flow/run.sh in work, its output kept in work/flow.log; returns that output."""
    log = work / "flow.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run([str(RUN), str(work), *targets], cwd=ROOT, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran over {FLOW_MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}); see {log}:\n{tail(log)}")
    return log.read_text()


def time_corner(corner, liberty, results, work):
    log = work / f"timing_{corner}.log"
    environment = dict(os.environ, LIBERTY=liberty, SDC=str(SDC),
                       ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"))
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING)]
    try:
        done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                              timeout=TIMING_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{corner} corner: timing ran over {TIMING_MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{corner} corner: timing failed (exit {done.returncode}); "
                        f"see {log}:\n{tail(log)}")
    try:
        return read_slack(done.stdout)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}; see {log}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # fresh run
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    variables = read_variables(run_flow(work, *(f"print-{name}" for name in FLOW_VARIABLES)))
    corners = variables["CORNERS"].split()
    if corners != ["slow", "fast"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")
    run_flow(work)

    # routing
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    violations = route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                  Path(variables["LOG_DIR"]) / "5_2_route.log")

    # timing, one corner a session
    slack = {}
    for corner in corners:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, not one")
        slack[corner] = time_corner(corner, liberty[0], results, work)

    print(f"route_violations = {violations}")
    for corner in corners:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
