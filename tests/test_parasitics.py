import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ladder_small.spice"

spec = importlib.util.spec_from_file_location("parasitics", ROOT / "layout" / "parasitics.py")
parasitics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parasitics)


def test_known_answer():
    rows = parasitics.table(parasitics.read_capacitors(CASE))
    assert rows["e1p"]["ground_ff"] == pytest.approx(10.0)
    assert rows["e1p"]["mirror_ff"] == pytest.approx(2.0)
    assert rows["e1p"]["ladder_ff"] == pytest.approx(3.0)
    assert rows["e1p"]["other_ff"] == pytest.approx(4.0)
    assert rows["e1p"]["total_ff"] == pytest.approx(19.0)
    assert rows["e2p"]["ladder_ff"] == pytest.approx(3.0)
    assert rows["e1n"]["mirror_ff"] == pytest.approx(2.0)
    assert rows["e3p"]["ground_ff"] == pytest.approx(1.0)
    assert rows["topn"]["ground_ff"] == pytest.approx(6.0)
    assert parasitics.spread(rows) == pytest.approx(19.0)


def test_spread_in_both_orders(tmp_path):
    lines = CASE.read_text().splitlines()
    body = [line for line in lines if line.startswith("Cw")]
    reverse = tmp_path / "reverse.spice"
    reverse.write_text("\n".join(lines[:2] + body[::-1] + lines[-2:]) + "\n")
    forward = parasitics.spread(parasitics.table(parasitics.read_capacitors(CASE)))
    backward = parasitics.spread(parasitics.table(parasitics.read_capacitors(reverse)))
    assert forward == backward == pytest.approx(19.0)


def test_missing_node_fails(tmp_path):
    broken = tmp_path / "missing.spice"
    broken.write_text("".join(line for line in CASE.read_text().splitlines(True) if "topn" not in line))
    with pytest.raises(ValueError, match="topn"):
        parasitics.table(parasitics.read_capacitors(broken))
    assert parasitics.main([str(broken)]) == 1


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / "garbled.spice"
    broken.write_text(CASE.read_text().replace("Cw4 e2p vss 20e-15", "Cw4 e2p vss twenty"))
    with pytest.raises(ValueError):
        parasitics.read_capacitors(broken)
    assert parasitics.main([str(broken)]) == 1


def test_missing_file_fails(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice")]) == 1
