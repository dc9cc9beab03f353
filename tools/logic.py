#!/usr/bin/env python3
"""Builds the logic benches with Icarus, runs them and prints their figures (failures, unknown_outputs)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = ["rtl/sar_ctrl.sv", "rtl/sar_cosim.sv"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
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


def cell_models():
    """The kit's Verilog cell models, which hold the clock-gating cell."""
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing cell models {path}")
    return [str(path) for path in paths]


def bench(name, figure):
    program = BUILD / f"{name}.vvp"
    source = f"benches/logic/{name}.sv"

    # the model file holds every kit cell, so the bench is named as the one root
    command = ["iverilog", "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-s", name,
               "-o", str(program), source, *SOURCES, *cell_models()]
    run(command, BUILD / f"{name}.build.log")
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
