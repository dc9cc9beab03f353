import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import floorplan  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_capacitances_add_up_on_both_nets(tmp_path):
    netlist = write(tmp_path / "x.spice", "* extracted\n.subckt x a b c\nX0 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "C0 a vss 2e-15\nCw1 a b 1.5f\nc2 b c 0.003p\n.ends\n")
    totals = floorplan.capacitances(netlist)
    assert totals["a"] == pytest.approx(3.5)
    assert totals["b"] == pytest.approx(4.5)
    assert totals["c"] == pytest.approx(3.0)
    assert totals["vss"] == pytest.approx(2.0)


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        floorplan.capacitances(write(tmp_path / "bad.spice", "C0 a vss 2e-15x\n"))
    with pytest.raises(ValueError, match="two nets"):
        floorplan.capacitances(write(tmp_path / "short.spice", "C0 a 2e-15\n"))
    with pytest.raises(ValueError, match="no capacitor"):
        floorplan.capacitances(write(tmp_path / "empty.spice", "* nothing\n"))
    with pytest.raises(FileNotFoundError):
        floorplan.capacitances(tmp_path / "none.spice")


def test_route_load_is_the_core_less_each_block(tmp_path):
    nets = [("topp", [("fib_dac", "topp"), ("comparator", "inn")]), ("cmp", [("comparator", "outp")])]
    core = {"topp": 114.3, "cmp": 98.4}
    leaves = {"fib_dac": {"topp": 96.8}, "comparator": {"inn": 15.8, "outp": 9.4}}
    loads = floorplan.route_loads(core, leaves, nets)
    assert loads["topp"] == pytest.approx(1.7)
    assert loads["cmp"] == pytest.approx(89.0)
    with pytest.raises(KeyError, match="has no net inn"):
        floorplan.route_loads(core, {"fib_dac": {"topp": 96.8}, "comparator": {"outp": 9.4}}, nets)
    with pytest.raises(KeyError, match="core's extraction has no net cmp"):
        floorplan.route_loads({"topp": 114.3}, leaves, nets)


def test_former_estimates_read_from_the_bench_include():
    found = floorplan.estimates()
    assert found["clkc"] == pytest.approx(23.6)
    assert found["bpp7"] == pytest.approx(22.9)
    assert len(found) == len(floorplan.NETS)
