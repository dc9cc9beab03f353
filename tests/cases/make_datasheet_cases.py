#!/usr/bin/env python3
"""Writes the run folders and configurations of the datasheet table tests (python3 tests/cases/make_datasheet_cases.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent / "datasheet"
HEADER = "row,where,value,unit,netlist\n"

CONFIG = '''include = "signoff/demo.limits.toml"

[[spec]]
name = "ratio"
figure = "noise.ratio"
min = 0.5
max = 2
about = "schematic: estimate over window estimate"

[[spec]]
name = "leakage"
figure = "flow.leakage_ua"
unit = "uA"
stretch = true
about = "logic: leakage, reported"

[[spec]]
name = "absent"
figure = "absent.value"
max = 1
about = "schematic: row with no run"
'''

LIMITS = '''[[spec]]
name = "decision"
figure = "delay.decision_ns"
max = 10
unit = "ns"
about = "schematic: decision time"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 44
unit = "dB"
about = "model: SNDR near Nyquist"

[[spec]]
name = "weights"
figure = "ladder.weight_error_lsb"
max = 0.4
unit = "LSB"
about = "extracted ladder: worst weight error"

[[spec]]
name = "code"
figure = "levels.code_error_lsb"
max = 2
unit = "LSB"
about = "transistors: worst code error"
'''

RUNS = {
    "runs/demo/spec/values.csv": [
        "decision,tt,8.1,ns,schematic", "decision,ss_cold,9.5,ns,schematic", "decision,ff_hot,3,ns,schematic",
        "sndr,tt,49,dB,schematic", "sndr,ss_cold,45.5,dB,schematic", "sndr,ff_hot,47,dB,schematic",
        "ratio,tt,0.9,,schematic", "ratio,ss_cold,1.8,,schematic", "ratio,ff_hot,0.6,,schematic",
        "code,tt,0,LSB,schematic", "code,ss_cold,3,LSB,schematic", "code,ff_hot,1,LSB,schematic"],
    "runs/demo.sim.ladder/spec/values.csv": [
        "weights,tt,0.03,LSB,layout", "weights,ff_hot,0.05,LSB,layout"],
    "runs/demo.sim.flow/spec/values.csv": ["leakage,tt,2.6,uA,configured"],
    "garbled/demo/spec/values.csv": ["decision,tt,8.1,ns,schematic", "decision,ss_cold,fast,ns,schematic"],
    "short/demo/spec/values.csv": ["decision,tt,8.1,ns"],
}


def main():
    (HERE / "signoff").mkdir(parents=True, exist_ok=True)
    (HERE / "signoff" / "demo.toml").write_text(CONFIG)
    (HERE / "signoff" / "demo.limits.toml").write_text(LIMITS)
    for path, lines in RUNS.items():
        (HERE / path).parent.mkdir(parents=True, exist_ok=True)
        (HERE / path).write_text(HEADER + "\n".join(lines) + "\n")
    (HERE / "headless" / "demo" / "spec").mkdir(parents=True, exist_ok=True)
    (HERE / "headless" / "demo" / "spec" / "values.csv").write_text("decision,tt,8.1,ns,schematic\n")


if __name__ == "__main__":
    main()
