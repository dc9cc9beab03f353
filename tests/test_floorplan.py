import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import floorplan  # noqa: E402


def test_chain_length_takes_the_nearest_pin_next():
    # from (0, 0) the chain goes to (10, 0) and then to (10, 30), not back through (0, 30)
    assert floorplan.net_length([(0.0, 0.0), (10.0, 30.0), (10.0, 0.0)]) == pytest.approx(40.0)
    assert floorplan.net_length([(0.0, 0.0), (10.0, 0.0), (10.0, 30.0)]) == pytest.approx(40.0)
    assert floorplan.net_length([(5.0, 5.0), (2.0, 9.0)]) == pytest.approx(7.0)


def test_logic_pin_on_its_outline():
    side = floorplan.LOGIC_SIDE
    assert floorplan.nearest_on_logic((0.0, 0.0), (50.0, side + 20.0)) == (50.0, side)
    assert floorplan.nearest_on_logic((0.0, 0.0), (-30.0, -40.0)) == (0.0, 0.0)


def test_wire_load_per_um():
    # 0.4 um of met2: 7 aF/um of area and 75.5 aF/um of fringe
    assert floorplan.WIRE_AF_PER_UM == pytest.approx(82.52)


def write_block(path, labels):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(path.stem)
    cell.add(gdstk.rectangle((0, 0), (20, 10), layer=70, datatype=20))
    for text, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=70, texttype=5))
    library.write_gds(str(path))


def test_ports_read_from_labels(tmp_path):
    path = tmp_path / "sampler.gds"
    write_block(path, [("trk", (3, 4)), ("vdd", (19, 9))])
    size, ports = floorplan.read_block("sampler", path)
    assert size == pytest.approx((20, 10))
    assert ports["trk"] == pytest.approx((3, 4))
    assert ports["vdd"] == pytest.approx((19, 9))


def test_spine_port_taken_at_its_top(tmp_path):
    path = tmp_path / "fib_dac.gds"
    write_block(path, [("vcm", (5, 0.5))])
    assert floorplan.read_block("fib_dac", path)[1]["vcm"] == pytest.approx((5, 10))


def test_missing_port_fails(tmp_path):
    for name, labels in (("fib_dac", [("vcm", (5, 1))]), ("sampler", []), ("comparator", []), ("cm_gen", [])):
        write_block(tmp_path / f"{name}.gds", labels)
    blocks = {name: floorplan.read_block(name, tmp_path / f"{name}.gds")
              for name in ("fib_dac", "sampler", "comparator", "cm_gen")}
    origins = floorplan.placement({name: size for name, (size, _) in blocks.items()})
    with pytest.raises(KeyError, match="no port label"):
        floorplan.nets(blocks, origins)


def test_missing_block_fails(tmp_path):
    with pytest.raises(Exception):
        floorplan.read_block("sampler", tmp_path / "sampler.gds")
