# -----------------------------------------------------------------------------
# flow.py: correction logic place and route, slack and violations
# -----------------------------------------------------------------------------
"""Runs flow/run.sh (ORFS, OpenSTA and the kit's KLayout deck on kudrel_correct)
and prints its figures from the reports that it leaves in build/flow."""
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .spice import ROOT, bench_main

WORK = ROOT / "build/flow"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT = 100 * 60

STA_LINE = re.compile(r"^corner (\w+) (setup|hold)_slack_ns (\S+)\s*$", re.M)
CELLS_LINE = re.compile(r"^cells (\d+)\s*$", re.M)
ROUTER_LINE = re.compile(r"Number of violations = (\d+)")
POWER_CORNER = re.compile(r"^Corner: (\w+)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


class FlowError(RuntimeError):
    """The flow failed, or a report is missing or can't be read."""


def folders(work=WORK, variant=VARIANT):
    """(results, reports, logs) folders of one ORFS run."""
    tail = Path("ihp-sg13g2/kudrel_correct") / variant
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


def number(text, what):
    try:
        value = float(text)
    except ValueError as exc:
        raise FlowError(f"{what}: '{text}' is no number") from exc
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what}: '{text}' is no finite number")
    return value


# --- Timing -------------------------------------------------------------------

def slacks(text):
    """{(corner, 'setup'|'hold'): slack in ns} from sta.tcl's output; every corner
    must give both."""
    found = {}
    for corner, check, value in STA_LINE.findall(text):
        found[(corner, check)] = number(value, f"{check} slack at {corner}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise FlowError(f"no {check} slack at the {corner} corner in the timing report")
    return found


def worst(found, check):
    """(slack, corner) of the lower slack of one check over the corners."""
    return min((found[(corner, check)], corner) for corner in CORNERS)


def cell_count(text):
    match = CELLS_LINE.search(text)
    if not match:
        raise FlowError("no cell count in the timing report")
    return int(match.group(1))


# --- Violations ---------------------------------------------------------------

def router_violations(text):
    """The detailed router's last count of violations in its log."""
    counts = ROUTER_LINE.findall(text)
    if not counts:
        raise FlowError("the router's log has no count of violations")
    return int(counts[-1])


def deck_violations(path):
    """Markers in a KLayout report database, and {rule: markers} of the broken rules."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise FlowError(f"{path}: unreadable report database ({exc})") from exc
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    rules = {}
    for item in root.find("items"):
        rule = (item.findtext("category") or "?").strip().strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    return sum(rules.values()), rules


# --- Power ---------------------------------------------------------------------

def power(text):
    """{corner: total power in W} from the flow's report_power sections."""
    found = {}
    marks = list(POWER_CORNER.finditer(text))
    for k, mark in enumerate(marks):
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        total = POWER_TOTAL.search(text, mark.end(), end)
        if total:
            found[mark.group(1)] = number(total.group(4), f"power at {mark.group(1)}")
    if not found:
        raise FlowError("no power in the flow's report")
    return found


# --- Bench ---------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def report(work=WORK, variant=VARIANT):
    """Figures of a finished run, as printed lines."""
    results, reports, logs = folders(work, variant)
    sta = read_text(reports / "sta.rpt")
    found = slacks(sta)
    setup, setup_corner = worst(found, "setup")
    hold, hold_corner = worst(found, "hold")
    routed = router_violations(read_text(logs / "5_2_route.log"))
    databases = sorted((work / "drc").glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"the kit's DRC deck left {len(databases)} merged reports in {work / 'drc'}, not one")
    markers, rules = deck_violations(databases[0])
    watts = power(read_text(reports / "6_finish.rpt"))

    lines = [f"# setup slack {found[('slow', 'setup')]:.3f} ns slow, {found[('fast', 'setup')]:.3f} ns fast",
             f"# hold slack {found[('slow', 'hold')]:.3f} ns slow, {found[('fast', 'hold')]:.3f} ns fast",
             f"# router violations {routed}, kit deck markers {markers}"]
    lines += [f"#   {rule}: {n}" for rule, n in sorted(rules.items())]
    lines += [f"# logic power at 40 MHz, flow's report_power at {corner}: {w * 1e3:.3f} mW"
              for corner, w in sorted(watts.items())]
    lines += [f"setup_slack_ns = {setup:.4f}",
              f"hold_slack_ns = {hold:.4f}",
              f"drc_count = {routed + markers}",
              f"cells = {cell_count(sta)}",
              f"power_mw = {max(watts.values()) * 1e3:.4f}"]
    return lines


def main():
    start = time.monotonic()
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    log = WORK.parent / "flow.log"
    WORK.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            result = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT // 60} min; see {log}") from exc
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exit {result.returncode}; see {log}")
    print("\n".join(report()))
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--report"]:
        bench_main(lambda: print("\n".join(report())) or 0, "flow")
    bench_main(main, "flow")
