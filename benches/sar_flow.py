"""Honsar SAR logic through the OpenROAD flow"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = "ihp-sg13g2/honsar_sar/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    """A flow report that is missing, cut short or not understood."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def sections(text, path="report"):
    """{title: [lines]} from a report of '== title' sections."""
    found = {}
    title = None
    for number, line in enumerate(text.split("\n"), start=1):
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"{path}:{number}: section '{title}' twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
        elif line.strip():
            raise ReportError(f"{path}:{number}: text ahead of the first section")
    return found


def section(found, title, path="report"):
    if title not in found:
        raise ReportError(f"{path}: no section '{title}'")
    return found[title]


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: not a number in '{word}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {word} is not finite")
    return value


def worst_slack(found, check, path="report"):
    """Worst slack in ns over the slow and fast corners, for check 'setup' (max) or 'hold' (min)."""
    delay = {"setup": "max", "hold": "min"}[check]
    slacks = []
    for corner in CORNERS:
        title = f"{check} {corner}"
        lines = [line for line in section(found, title, path) if line.strip()]
        pattern = re.compile(rf"^worst slack {delay} (\S+)$")
        matches = [pattern.match(line.strip()) for line in lines]
        if len(lines) != 1 or not matches[0]:
            raise ReportError(f"{path}: section '{title}' is not one line 'worst slack {delay} NUMBER'")
        slacks.append(number(matches[0].group(1), f"{path}: section '{title}'"))
    return min(slacks)


def check_activity(found, path="report"):
    """Fail unless every pin's activity at the typical corner came from the simulation or the clock."""
    title = "activity typical"
    counts = {}
    for line in section(found, title, path):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("vcd", "clock", "constant", "unannotated") or not words[1].isdigit():
            raise ReportError(f"{path}: section '{title}' has a line not understood: '{line.strip()[:60]}'")
        counts[words[0]] = int(words[1])
    if counts.get("vcd", 0) == 0:
        raise ReportError(f"{path}: section '{title}' gives no pin an activity from the simulation")
    if counts.get("unannotated", 0) != 0:
        raise ReportError(f"{path}: {counts['unannotated']} pins have no activity from the simulation")


def power_uw(found, path="report"):
    """Total power in uW from OpenSTA's power table at the typical corner."""
    check_activity(found, path)
    title = "power typical"
    lines = section(found, title, path)
    if not any("(Watts)" in line for line in lines):
        raise ReportError(f"{path}: section '{title}' gives no unit (Watts)")
    totals = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) != 6:
        raise ReportError(f"{path}: section '{title}' has no single Total row of four powers and a share")
    watts = number(totals[0][4], f"{path}: section '{title}', Total")
    if watts < 0:
        raise ReportError(f"{path}: section '{title}' gives a negative total")
    return watts * 1e6


def electrical_violations(found, path="report"):
    """Pins over Liberty's or the SDC's slew, capacitance or fanout limit, summed over the slow and fast corners."""
    known = re.compile(r"^((max|min) (slew|capacitance|fanout)|Pin\s.*|-+)$")
    count = 0
    for corner in CORNERS:
        title = f"electrical {corner}"
        for line in section(found, title, path):
            line = line.strip()
            if line.endswith("(VIOLATED)"):
                count += 1
            elif line and not known.match(line):
                raise ReportError(f"{path}: section '{title}' has a line not understood: '{line[:60]}'")
    return count


def antenna_violations(found, path="report"):
    title = "antennas"
    lines = [line.strip() for line in section(found, title, path) if line.strip()]
    match = re.match(r"^antenna violations (\d+)$", lines[0]) if len(lines) == 1 else None
    if not match:
        raise ReportError(f"{path}: section '{title}' is not one line 'antenna violations COUNT'")
    return int(match.group(1))


def route_violations(drc_text, log_text, drc_path="route DRC report", log_path="route log"):
    """Violations left by the detailed router, counted in its DRC report and checked against its log."""
    counted = 0
    for number_, line in enumerate(drc_text.split("\n"), start=1):
        if line.startswith("violation type:"):
            counted += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ReportError(f"{drc_path}:{number_}: not a line of a violation: '{line.strip()[:60]}'")

    # Final count of the router
    # The router logs a count after each pass; the last one stands. A log without one is a route that stopped.
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not logged or "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError(f"{log_path}: the detailed route did not finish")
    if int(logged[-1]) != counted:
        raise ReportError(f"{drc_path}: {counted} violations listed against {logged[-1]} in {log_path}")
    return counted


def figures(report_path, drc_path, route_log_path):
    """The bench's figures from the flow's report, the router's DRC report and its log."""
    found = sections(read_text(report_path), report_path)
    return {
        "setup_slack_ns": worst_slack(found, "setup", report_path),
        "hold_slack_ns": worst_slack(found, "hold", report_path),
        "violations": route_violations(read_text(drc_path), read_text(route_log_path), drc_path, route_log_path)
        + antenna_violations(found, report_path),
        "power_uw": power_uw(found, report_path),
        "electrical_violations": electrical_violations(found, report_path),
    }


MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run_flow(work):
    """Run the flow script into work; return its wall and CPU time in s."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The flow's make runs its steps one at a time
    # A make above this one (make -j test) passes its jobs through MAKEFLAGS, and the flow's Makefile, run in
    # parallel, asks for files that no rule has written yet.
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)], cwd=ROOT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ReportError(f"the flow stopped (exit {result.returncode})")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main(arguments):
    if len(arguments) > 1:
        print("usage: sar_flow.py [WORK]", file=sys.stderr)
        return 2
    if arguments:
        work = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    try:
        wall, cpu = run_flow(work)
        print(f"sar_flow: the flow took {wall:.0f} s wall and {cpu:.0f} s CPU", flush=True)
        values = figures(
            work / "sar_flow.rpt",
            work / "reports" / RUN / "5_route_drc.rpt",
            work / "logs" / RUN / "5_2_route.log",
        )
    except ReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    # Power at 200 kS/s
    # The typical corner (1.2 V, 25 C) and 3.2 MHz, with every pin's activity from 64 conversions of the routed
    # netlist in Icarus on a random decision each cycle, without delays, so glitches are left out.
    print("sar_flow: slack is the worst of the slow and fast corners with 5% derates; power is at the typical "
          "corner, 3.2 MHz, with the activity of 64 simulated conversions of random decisions", flush=True)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
