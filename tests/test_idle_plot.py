import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import idle_plot  # noqa: E402


def test_curve_known_rates():
    idle = (40.0, 4.0, 0.001, 0.0001)
    assert idle_plot.curve(idle, [1e5, 1e4]) == pytest.approx([4.4 + 0.9 * 0.0011, 0.44 + 0.99 * 0.0011], rel=1e-9)
    assert idle_plot.curve(idle, [1e6]) == pytest.approx([44.0], rel=1e-9)


def test_figures_read_and_refuse(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("charge_vdd_pc = 40\nenergy_pj = 76.8\n")
    assert idle_plot.figures(log) == {"charge_vdd_pc": 40.0, "energy_pj": 76.8}
    with pytest.raises(idle_plot.DataError, match="missing"):
        idle_plot.need(idle_plot.figures(log), log, "doze_vdd_ua")
    log.write_text("energy_pj = lots\n")
    with pytest.raises(idle_plot.DataError, match="not a number"):
        idle_plot.figures(log)
    with pytest.raises(idle_plot.DataError, match="missing"):
        idle_plot.figures(tmp_path / "absent.log")


def test_collect_needs_every_corner(tmp_path):
    with pytest.raises(idle_plot.DataError, match="tt"):
        idle_plot.collect(tmp_path)
