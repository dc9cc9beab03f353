#!/usr/bin/env python3
"""The logic's leakage from the Liberty against its simulated current in power-down.

Run as the post of the macro's leakage bench, it reads the bench's vccd current from run.log in
$SIGNOFF_DIR, sums the Liberty's cell leakage over every cell of the logic's routed netlist, and
prints both and their ratio."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "macro_flow" / "sar_ctrl.cdl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
VOLTS = 1.95

UNITS = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3}
CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)')
LEAKAGE = re.compile(r"^\s*cell_leakage_power\s*:\s*(\S+?)\s*;")
UNIT = re.compile(r'^\s*leakage_power_unit\s*:\s*"?(\w+)"?\s*;')
FIGURE = re.compile(r"^\s*vccd_leakage_ua\s*=\s*(\S+)\s*$")

# fill and tap cells hold no transistor, and the Liberty lists no leakage for them
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1)$")


class LeakageError(ValueError):
    pass


def liberty_leakage(text):
    """Each cell's cell_leakage_power in watts."""
    unit = None
    cells, current = {}, None
    for line in text.splitlines():
        if match := UNIT.match(line):
            if match[1] not in UNITS:
                raise LeakageError(f"unknown leakage_power_unit {match[1]}")
            unit = UNITS[match[1]]
        elif match := CELL.match(line):
            current = match[1]
        elif (match := LEAKAGE.match(line)) and current:
            try:
                cells[current] = float(match[1])
            except ValueError:
                raise LeakageError(f"{current}: unreadable cell_leakage_power {match[1]}") from None
    if unit is None:
        raise LeakageError("the Liberty gives no leakage_power_unit")
    if not cells:
        raise LeakageError("the Liberty gives no cell_leakage_power")
    return {cell: value * unit for cell, value in cells.items()}


def netlist_cells(text, subckt="sar_ctrl"):
    """The master of every instance in one subcircuit of a CDL netlist, with continuation lines joined."""
    lines, inside, found = [], False, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            lines.append(words[-1])
    if not found:
        raise LeakageError(f"no subcircuit {subckt}")
    if not lines:
        raise LeakageError(f"{subckt} holds no instance")
    return lines


def total_ua(cells, leakage, volts=VOLTS):
    cells = [cell for cell in cells if not PHYSICAL.match(cell)]
    missing = sorted({cell for cell in cells if cell not in leakage})
    if missing:
        raise LeakageError(f"the Liberty has no leakage for {', '.join(missing)}")
    return sum(leakage[cell] for cell in cells) / volts * 1e6


def simulated_ua(log):
    values = [match[1] for line in log.splitlines() if (match := FIGURE.match(line))]
    if len(values) != 1:
        raise LeakageError(f"{len(values)} lines 'vccd_leakage_ua = ...' in the bench's log, not 1")
    try:
        return float(values[0])
    except ValueError:
        raise LeakageError(f"unreadable vccd_leakage_ua {values[0]}") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        simulated = simulated_ua((folder / "run.log").read_text())
        liberty = total_ua(netlist_cells(NETLIST.read_text()), liberty_leakage(LIBERTY.read_text()))
    except (KeyError, OSError, LeakageError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    if simulated <= 0:
        print(f"leakage: error: the simulated vccd current is {simulated} uA", file=sys.stderr)
        return 1
    print(f"liberty_leakage_ua = {liberty:.5g}")
    print(f"leakage_ratio = {simulated / liberty:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
