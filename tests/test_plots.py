import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CONFIGS = ("signoff/demo.toml",)


def ramp(step=1 / 16):
    return np.arange(-130, 130, step) + step / 2


def convert(inputs, edges):
    return np.searchsorted(edges, inputs, side="right")


def ideal_edges():
    return np.arange(1, 256) - 128 - 0.5


def table(runs="runs"):
    lines = plots.electrical_table(CONFIGS, CASES / runs, CASES)
    return {line.split(" | ")[0].lstrip("| "): line.strip("| ").split(" | ") for line in lines[2:]}


# linearity

def test_linearity_ideal():
    inputs = ramp()
    dnl, inl = plots.linearity(inputs, convert(inputs, ideal_edges()))
    assert len(dnl) == len(inl) == 254
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_linearity_wide_code():
    edges = ideal_edges()
    edges[100] += 0.5
    inputs = ramp()
    dnl, inl = plots.linearity(inputs, convert(inputs, edges))
    assert dnl[99] == pytest.approx(0.5)
    assert dnl[100] == pytest.approx(-0.5)
    assert inl[99] == pytest.approx(0.25)
    assert inl[100] == pytest.approx(0.25)
    assert np.abs(np.delete(dnl, [99, 100])).max() < 1e-9


def test_linearity_offset_sign():
    inputs = ramp()
    dnl, inl = plots.linearity(inputs, convert(inputs, ideal_edges() + 0.5))
    assert inl[1:-1] == pytest.approx(np.full(252, 0.5))


def test_linearity_missing_code():
    edges = ideal_edges()
    edges[100] = edges[99]
    inputs = ramp()
    dnl, inl = plots.linearity(inputs, convert(inputs, edges))
    assert dnl[99] == pytest.approx(-1)
    assert dnl[100] == pytest.approx(1)
    assert np.isnan(inl[99])


@pytest.mark.parametrize("inputs, codes", [
    (ramp(), convert(ramp(), ideal_edges()).astype(float)),
    (ramp()[:-1], convert(ramp(), ideal_edges())),
    (ramp()[::-1], convert(ramp(), ideal_edges())),
    (np.r_[ramp()[:-1], np.nan], convert(ramp(), ideal_edges())),
    (ramp(0.5), convert(ramp(0.5), ideal_edges())),
    (ramp()[:2000], convert(ramp()[:2000], ideal_edges())),
])
def test_linearity_bad_ramp(inputs, codes):
    with pytest.raises(plots.DataError):
        plots.linearity(inputs, codes)


# electrical table

def test_table_known_answer():
    rows = table()
    assert list(rows) == ["demo:decision", "demo:sndr", "demo:weights", "demo:code", "demo:ratio",
                          "demo:leakage", "demo:absent"]
    assert rows["demo:decision"][2:6] == ["at most 10 ns", "9.5 ns", "ss_cold", "schematic"]
    assert rows["demo:sndr"][2:6] == ["at least 44 dB", "45.5 dB", "ss_cold", "model"]
    assert rows["demo:weights"][2:7] == ["at most 0.4 LSB", "0.05 LSB", "ff_hot", "extracted layout",
                                         "runs/demo.sim.ladder"]
    assert rows["demo:code"][2:6] == ["at most 2 LSB", "3 LSB, missed", "ss_cold", "mixed"]
    assert rows["demo:ratio"][2:5] == ["0.5 to 2", "0.6", "ff_hot"]
    assert rows["demo:leakage"][2:6] == ["reported, stretch", "2.6 uA", "tt", "logic"]
    assert rows["demo:absent"][3] == "not run"


@pytest.mark.parametrize("row, netlist, expected", [
    ({"figure": "levels.code_error_lsb", "about": "transistors: worst code error"}, "configured", "extracted layout"),
    ({"figure": "levels.code_error_lsb", "about": "transistors: worst code error"}, "schematic", "mixed"),
    ({"figure": "comp_delay.delay_ns", "about": "comparator decision time"}, "configured", "extracted layout"),
    ({"figure": "comp_delay.delay_ns", "about": "comparator decision time"}, "schematic", "schematic"),
    ({"figure": "logic.failures", "about": "self-checking bench failures"}, "configured", "logic"),
    ({"figure": "flow.slack_slow_ns", "about": "worst slack"}, "configured", "logic"),
    ({"figure": "model.sndr_db", "about": "SNDR"}, "configured", "model"),
    ({"figure": "model.sine_sndr_db", "about": "transistors: SNDR of a sine"}, "configured", "extracted layout"),
    ({"figure": "model.sine_difference_db", "about": "model against transistors: SNDR"}, "configured", "model"),
])
def test_source_of_a_figure(row, netlist, expected):
    assert plots.source(row, netlist) == expected


@pytest.mark.parametrize("row, entries, expected", [
    ({"max": 10}, [8.1, 9.5, 3.0], 9.5),
    ({"min": 44}, [49.0, 45.5, 47.0], 45.5),
    ({"min": 0.5, "max": 2}, [0.9, 1.8, 0.6], 0.6),
    ({"min": 0.5, "max": 2}, [0.9, 1.95, 0.6], 1.95),
])
def test_worst_both_orders(row, entries, expected):
    rows = [("row", f"corner{index}", value, "", "schematic") for index, value in enumerate(entries)]
    assert plots.worst(row, rows)[2] == expected
    assert plots.worst(row, rows[::-1])[2] == expected


@pytest.mark.parametrize("runs", ["garbled", "short", "headless", "nothing"])
def test_table_bad_runs(runs):
    with pytest.raises(plots.DataError):
        table(runs)


def test_table_missing_config():
    with pytest.raises(plots.DataError):
        plots.electrical_table(("signoff/none.toml",), CASES / "runs", CASES)


def test_model_log_missing(tmp_path):
    with pytest.raises(plots.DataError):
        plots.model_parameters(tmp_path / "command.log")


def test_model_log_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 49.4\ngain = fast\n")
    with pytest.raises(plots.DataError):
        plots.model_parameters(log)
