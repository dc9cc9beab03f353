import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import leakage  # noqa: E402

LIBERTY = """library ("x") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 7.8;
        leakage_power () { value : 14.5; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_leakage_power : 3.9;
    }
}
"""

NETLIST = """* CDL
.SUBCKT sar_ctrl a y VSS VDD
X1 a VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1
X2 n1 a VSS VSS VDD
+ VDD y sky130_fd_sc_hd__nand2_1
X3 VSS VSS VDD VDD sky130_fd_sc_hd__fill_1
X4 VDD VSS sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS
"""


def test_liberty_leakage_of_a_netlist():
    cells = leakage.netlist_cells(NETLIST)
    assert cells == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__fill_1",
                     "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    table = leakage.liberty_leakage(LIBERTY)
    assert table["sky130_fd_sc_hd__inv_1"] == pytest.approx(7.8e-9)
    # (7.8 + 3.9) nW at 1.95 V is 6 nA; the fill and tap cells add nothing
    assert leakage.total_ua(cells, table) == pytest.approx(0.006)
    assert leakage.total_ua(cells, table, volts=0.975) == pytest.approx(0.012)


def test_unit_scales_the_leakage():
    table = leakage.liberty_leakage(LIBERTY.replace('"1nW"', '"1pW"'))
    assert table["sky130_fd_sc_hd__nand2_1"] == pytest.approx(3.9e-12)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(leakage.LeakageError, match="no leakage for sky130_fd_sc_hd__nand2_1"):
        leakage.total_ua(["sky130_fd_sc_hd__nand2_1"], {"sky130_fd_sc_hd__inv_1": 1e-9})
    with pytest.raises(leakage.LeakageError, match="unreadable"):
        leakage.liberty_leakage(LIBERTY.replace("3.9;", "3,9;"))
    with pytest.raises(leakage.LeakageError, match="leakage_power_unit"):
        leakage.liberty_leakage(LIBERTY.replace('leakage_power_unit : "1nW";', ""))
    with pytest.raises(leakage.LeakageError, match="no subcircuit"):
        leakage.netlist_cells(NETLIST.replace("sar_ctrl", "other"))
    with pytest.raises(leakage.LeakageError, match="0 lines"):
        leakage.simulated_ua("vdda_leakage_ua = 1\n")
    with pytest.raises(leakage.LeakageError, match="unreadable"):
        leakage.simulated_ua("vccd_leakage_ua = 1.2e-1x\n")
    assert leakage.simulated_ua("vccd_leakage_ua = 1.2098e-01\nvdda_leakage_ua = 0.01\n") == pytest.approx(0.12098)
