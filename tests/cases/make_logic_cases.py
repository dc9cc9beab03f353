#!/usr/bin/env python3
"""Writes the cases of the logic summary tests (python3 tests/cases/make_logic_cases.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

CASES = {
    "logic_pass.log": """\
315124 checks over 1569 conversions
failures = 0
benches/logic/sar_ctrl_tb.sv:321: $finish called at 1639859375 (1ps)
""",
    "logic_failures.log": """\
fail at 10546.88 ns: code 1, expected 0, input -256.875 u
fail at 10578.12 ns: raw 000101100101, expected 000101100100, input -256.875 u
315124 checks over 1569 conversions
failures = 6136
benches/logic/sar_ctrl_tb.sv:321: $finish called at 1639859375 (1ps)
""",
    "logic_reset.log": """\
unknown at 2015.62 ns, first conversion and after it: result has 8 of 20 bits x or z
118 probes of every output
unknown_outputs = 960
benches/logic/reset_tb.sv:122: $finish called at 3953125 (1ps)
""",
    "logic_missing.log": """\
fail at 10546.88 ns: code 1, expected 0, input -256.875 u
bench did not finish
FATAL: benches/logic/sar_ctrl_tb.sv:327:
""",
    "logic_garbled.log": """\
315124 checks over 1569 conversions
failures = 6x36
""",
    "logic_twice.log": """\
failures = 0
failures = 2
""",
}

for name, text in CASES.items():
    (HERE / name).write_text(text)
