"""ngspice in batch mode and as a session driven through its pipe mode"""

import os
import re
import subprocess
from pathlib import Path

from honsar.waveforms import MeasurementError

# Messages after which no figure of the session can be trusted
FATAL = re.compile(r"(?i)^(error\b|.*timestep too small|.*singular matrix|.*simulation interrupted|.*doanalyses:)")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")

# A singular matrix at the operating point that ngspice's gmin or source stepping then solves is no failure.
SINGULAR = re.compile(r"(?i)singular matrix")
STEPPING_DONE = re.compile(r"(?i)(gmin|source) stepping completed")


def fatal_lines(lines):
    """The fatal messages among printed lines, less singular matrices that a later stepping solved."""
    lines = [line.strip() for line in lines]
    fatal = []
    for number, line in enumerate(lines):
        if not FATAL.match(line):
            continue
        if SINGULAR.search(line) and any(STEPPING_DONE.search(later) for later in lines[number + 1:number + 8]):
            continue
        fatal.append(line)
    return fatal


def run_batch(folder, name, text):
    """Write a deck, run it in ngspice's batch mode and return its log; a fatal message or exit fails it."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    printed = log.read_text(errors="replace")
    fatal = fatal_lines(printed.splitlines())
    if done.returncode or fatal:
        raise MeasurementError(f"the {name} run failed (exit {done.returncode}"
                               f"{', ' + fatal[0][:120] if fatal else ''}); see {log}")
    return printed


class SimulationError(MeasurementError):
    """An analysis that ngspice gave up, after which the session can still run another."""


class Session:
    """One ngspice process that keeps its circuit, and so its mismatch sample, across analyses."""

    def __init__(self, deck, log):
        self.deck, self.log = Path(deck), open(log, "w")
        self.marker = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.command("echo session started")

    def command(self, *lines):
        """Run control lines and return what ngspice printed for them."""
        self.marker += 1
        end = f"honsar-session-mark-{self.marker}"
        for line in (*lines, f"echo {end}"):
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()

        # Read on to the marker after a fatal message, so that the session stays in step for a retry
        printed, fatal = [], None
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise MeasurementError(f"ngspice stopped during '{lines[0] if lines else ''}'; see {self.log.name}")
            self.log.write(line)
            text = line.rstrip("\n")
            if end in text and not text.lstrip().startswith(">") and "echo" not in text:
                break
            words = text.split("->", 1)[-1].strip()
            if FATAL.match(words) and fatal is None:
                fatal = words
            printed.append(text)
        self.log.flush()
        if fatal:
            raise SimulationError(f"ngspice: {fatal}; see {self.log.name}")
        return printed

    def values(self, *lines):
        """{name: number} of the 'name = number' lines that the control lines print."""
        found = {}
        for text in self.command(*lines):
            match = VALUE.match(text.split("->", 1)[-1])
            if match:
                found[match[1].lower()] = float(match[2])
        return found

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
