#!/usr/bin/env python3
"""Writes the cases of the record tests (python3 tests/cases/make_record_cases.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

CASES = {
    "record_rows.txt": """\
comp_delay sf_cold: rise_time=5.7768e-09, fall_time=5.9214e-09, decision_ns=5.9214
comp_noise tt: window_ns=2.2544, noise_mv=0.16152, window_noise_mv=0.18498, noise_ratio=0.8732
row comp_decision, met on the schematic: 5.921407 ns (at most 10) at sf_cold
row comp_noise_ratio, met on the schematic: 0.8732 (at least 0.5, at most 2) at tt
row comp_offset, missed on the schematic: 1.71 mV (at most 1.56) at tt sample 4; 30 values from 0.2 to 1.71
row wake_code, not measured: 1 of 1 runs gave no value: at sf_cold, ngspice: Error: no such vector
Not a sign-off. Schematic of comparator; runs in build/crossings/sf_cold/spec
""",
    "record_rows_garbled.txt": """\
row comp_decision met 5.9 ns at sf_cold
""",
    "record_rows_bad_value.txt": """\
row comp_decision, met on the schematic: 5.9.1 ns (at most 10) at sf_cold
""",
    "record_offset_run.log": """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
flip_time           =  3.148500e-06
offset_signed_mv = -1.250000000e+00
offset_mv = 1.2500000000e+00
Total analysis time (seconds) = 5.9
""",
    "record_offset_nan.log": """\
offset_signed_mv = nan
offset_mv = nan
""",
}

for name, text in CASES.items():
    (HERE / name).write_text(text)
