#!/usr/bin/env python3
"""Builds the logic benches with Icarus, runs them and prints their figures (failures, unknown_outputs)."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = ["rtl/sar_ctrl.sv", "rtl/sar_cosim.sv"]
BENCHES = {"sar_ctrl_tb": "failures", "reset_tb": "unknown_outputs"}
FIGURE = re.compile(r"\s*\w+\s*=")


class LogicError(Exception):
    pass


def summary(text, name):
    """The count on the bench's one summary line 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no summary line '{name} = N'")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} summary lines for {name}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable summary line: {lines[0]}")
    return int(match.group(1))


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)

    # signoff takes every "name = number" line as a figure, so only the counts above are printed that way
    for line in (done.stdout + done.stderr).splitlines():
        if not FIGURE.match(line):
            print(line, file=sys.stderr)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, log in {log}")
    return done.stdout


def bench(name, figure):
    program = BUILD / f"{name}.vvp"
    source = f"benches/logic/{name}.sv"
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), source, *SOURCES], BUILD / f"{name}.build.log")
    return summary(run(["vvp", "-n", str(program)], BUILD / f"{name}.log"), figure)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        figures = {figure: bench(name, figure) for name, figure in BENCHES.items()}
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, count in figures.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
