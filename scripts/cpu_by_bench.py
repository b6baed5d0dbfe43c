#!/usr/bin/env python3
"""CPU time of each sign-off bench, sampled from /proc while CI runs"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_cpu(pid):
    """(start tick, CPU seconds of the process itself), or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    # Fields after the name: state is field 3, utime 14, stime 15 and starttime 22 of proc(5)
    return int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS


def run_folder(pid):
    """The folder a process works for: its SIGNOFF_DIR where set, else its working folder."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environment:
            if entry.startswith(b"SIGNOFF_DIR="):
                return entry.split(b"=", 1)[1].decode(errors="replace")
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None


def label(folder, root):
    """(configuration, bench or check) of a folder under build/signoff, or None for any other work."""
    try:
        parts = Path(folder).resolve().relative_to(root / "build" / "signoff").parts
    except (ValueError, OSError):
        return None
    if not parts:
        return None
    if len(parts) >= 3 and parts[1] == "spec":
        return parts[0], parts[2]
    if len(parts) >= 2:
        return parts[0], parts[1]
    return parts[0], "(its own process)"


def sample(root, seen):
    """Read every process once; seen maps (pid, start) to [label, CPU seconds]."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        pid = int(entry.name)
        found = process_cpu(pid)
        if found is None:
            continue
        start, seconds = found
        key = (pid, start)
        if key not in seen:
            folder = run_folder(pid)
            seen[key] = [label(folder, root) if folder else None, seconds]
        else:
            seen[key][1] = max(seen[key][1], seconds)


def report(seen, started, output):
    totals = {}
    for where, seconds in seen.values():
        if where is not None:
            totals[where] = totals.get(where, 0.0) + seconds
    lines = ["| Configuration | Bench or check | CPU-minutes |", "|---|---|---|"]
    for (configuration, bench), seconds in sorted(totals.items(), key=lambda item: -item[1]):
        lines.append(f"| {configuration} | {bench} | {seconds / 60:.1f} |")
    whole = sum(totals.values())
    lines.append("")
    lines.append(f"Sampled once a second from /proc over {(time.monotonic() - started) / 60:.1f} minutes: "
                 f"{whole / 60:.1f} CPU-minutes in the runs of signoff. A process that ended between two samples "
                 "lost up to a second, and one that lived under a second may be missing.")
    text = "\n".join(lines) + "\n"
    Path(output).write_text(text)
    print(text, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="Markdown table to write when stopped (SIGTERM or SIGINT)")
    parser.add_argument("--root", default=".", help="the project's root")
    arguments = parser.parse_args()
    root = Path(arguments.root).resolve()
    seen, started = {}, time.monotonic()
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    print(f"cpu_by_bench: sampling the processes of {root / 'build' / 'signoff'} once a second", flush=True)
    while not stopping:
        sample(root, seen)
        time.sleep(1)
    sample(root, seen)
    report(seen, started, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
