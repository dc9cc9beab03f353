import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic  # noqa: E402

POWER_GATE = "sky130_fd_sc_hd__dlclkp_1 power_gate (.CLK(clk), .GATE(~pd), .GCLK(clock_live));"
RELEASE = re.compile(r"release (-?\d+\.\d+) ns from an edge: pre fell on edge (\d+) after it")


def run_bench(tmp_path, monkeypatch, control):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    monkeypatch.setattr(logic, "SOURCES", [str(control), "rtl/sar_cosim.sv"])
    failures = logic.bench("sar_ctrl_tb", "failures")
    log = (tmp_path / "sar_ctrl_tb.log").read_text()
    edges = {float(offset): int(edge) for offset, edge in RELEASE.findall(log)}
    return failures, edges


def test_release_near_an_edge_known_answer(tmp_path, monkeypatch):
    failures, edges = run_bench(tmp_path, monkeypatch, ROOT / "rtl" / "sar_ctrl.sv")
    assert failures == 0
    assert edges.keys() == {-0.1, 0.0, 0.1}
    assert edges[-0.1] == 2 and edges[0.1] == 3 and edges[0.0] in (2, 3)


# An ungated and in place of the latch passes the rest of a clock pulse after a release in the high
# half, which is the short pulse that the power gate's latch exists to block.
def test_power_gate_without_its_latch_fails(tmp_path, monkeypatch):
    source = (ROOT / "rtl" / "sar_ctrl.sv").read_text()
    assert source.count(POWER_GATE) == 1
    control = tmp_path / "sar_ctrl.sv"
    control.write_text(source.replace(POWER_GATE, "assign clock_live = clk & ~pd;"))
    failures, edges = run_bench(tmp_path, monkeypatch, control)
    assert failures > 0
    assert edges[0.1] == 2
