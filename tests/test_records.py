import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402


def rows(case):
    return {row["name"]: row for row in records.parse_rows((CASES / case).read_text())}


def test_rows_known_answer():
    found = rows("record_rows.txt")
    assert list(found) == ["comp_decision", "comp_noise_ratio", "comp_offset", "wake_code"]
    decision = found["comp_decision"]
    assert (decision["value"], decision["unit"], decision["limit"], decision["where"]) == \
        (pytest.approx(5.921407), "ns", "at most 10", "sf_cold")
    assert decision["status"] == "met on the schematic"
    ratio = found["comp_noise_ratio"]
    assert (ratio["value"], ratio["unit"], ratio["limit"]) == (pytest.approx(0.8732), "", "at least 0.5, at most 2")
    offset = found["comp_offset"]
    assert (offset["value"], offset["where"], offset["status"]) == (pytest.approx(1.71), "tt sample 4",
                                                                    "missed on the schematic")


def test_unmeasured_row_keeps_its_reason():
    wake = rows("record_rows.txt")["wake_code"]
    assert wake["value"] is None and wake["status"] == "not measured"
    assert "no such vector" in wake["detail"]


@pytest.mark.parametrize("case, message", [("record_rows_garbled.txt", "unreadable row"),
                                           ("record_rows_bad_value.txt", "not a number")])
def test_garbled_rows_fail(case, message):
    with pytest.raises(records.RecordError, match=message):
        records.parse_rows((CASES / case).read_text())


def test_no_rows_fail():
    with pytest.raises(records.RecordError, match="no row"):
        records.parse_rows("comp_delay tt: decision_ns=5.9\nNot a sign-off.\n")


def test_figures_known_answer():
    found = records.figures((CASES / "record_offset_run.log").read_text(), records.OFFSET_FIGURES)
    assert found == {"offset_signed_mv": -1.25, "offset_mv": 1.25, "flip_time": 3.1485e-06}


def test_figures_not_finite_fail():
    with pytest.raises(records.RecordError, match="not finite"):
        records.figures((CASES / "record_offset_nan.log").read_text(), records.OFFSET_FIGURES)


def test_figures_missing_fail():
    with pytest.raises(records.RecordError, match="not printed: offset_signed_mv, offset_mv, flip_time"):
        records.figures("Total analysis time (seconds) = 5.9\n", records.OFFSET_FIGURES)


def test_offset_statistics_known_answer():
    mean, sigma, worst = records.offset_statistics([1.0, -1.0, 3.0])
    assert (mean, sigma, worst) == (pytest.approx(1.0), pytest.approx(2.0), 3.0)
    assert records.offset_statistics([1.0, 3.0])[1] == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("offsets", [[-4.0, 3.0, 0.5], [0.5, 3.0, -4.0]])
def test_offset_worst_in_either_order(offsets):
    assert records.offset_statistics(offsets)[2] == -4.0


def test_offset_statistics_need_two_samples():
    with pytest.raises(records.RecordError, match="at least 2"):
        records.offset_statistics([0.7])


def test_netlist_note():
    assert records.netlists((CASES / "record_rows.txt").read_text()) == "Schematic of comparator"
    assert records.netlists("row x, met: 1 (at most 2) at tt\n") == "no note printed"
