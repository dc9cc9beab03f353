import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import levels  # noqa: E402

MET = "row function_typical, met: 0 LSB (at most 2) at tt\nrow supply_current, met: 19.84 uA (at most 100) at tt\n"
GOAL = "row supply_current_goal, missed: 19.84 uA (at most 16) at tt\n"
CODES = "row dc_levels, missed: 3 LSB (at most 2) at tt\n"
PENDING = """# open rows
fibsar:spec:supply_current_goal 19.84 uA against 16 uA
fibsar:spec:logic_*             the flow's power
other:spec:dc_levels            a row of another configuration
ten_bit_study                   not built yet
"""


def test_pending_rows_of_this_configuration():
    assert levels.pending_rows(PENDING, "fibsar") == {"supply_current_goal": "19.84 uA against 16 uA",
                                                      "logic_*": "the flow's power"}


def test_met_rows_pass():
    assert levels.judge(MET, 0, {})[0] == 0


def test_pending_miss_passes_and_is_named():
    code, lines = levels.judge(MET + GOAL, 1, levels.pending_rows(PENDING, "fibsar"))
    assert code == 0
    assert lines[0].startswith("pending: supply_current_goal (missed: 19.84 uA") and lines[0].endswith("16 uA")


def test_other_miss_fails_in_either_order():
    pending = levels.pending_rows(PENDING, "fibsar")
    for output in (GOAL + CODES, CODES + GOAL):
        code, lines = levels.judge(MET + output, 1, pending)
        assert code == 1
        assert [line.split()[0:2] for line in lines[:2]].count(["not", "pending:"]) == 1


def test_stretch_miss_gates_nothing():
    stretch = "row wake_time_stretch, missed: 1176 ns (at most 1100) at tt\n"
    assert levels.judge(MET + stretch, 0, {}, {"wake_time_stretch"})[0] == 0
    assert levels.judge(MET + stretch, 1, {}, set())[0] == 1
    assert "wake_time_stretch" in levels.stretch_rows()


def test_failed_run_with_rows_met_fails():
    code, lines = levels.judge(MET, 1, {})
    assert code == 1 and "exited with 1" in lines[0]


def test_missing_or_garbled_rows_fail():
    assert levels.judge("levels tt: 2 of 8 runs failed\n", 1, {})[0] == 1
    assert levels.judge("row dc_levels met 0 LSB\n", 0, {})[0] == 1
    assert levels.judge("", 0, {})[0] == 1
