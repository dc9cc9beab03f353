import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fibsar_core  # noqa: E402

CONTROLS = ["clkc", "cmp", "pd", "pre", "doze", "trk", "trk_branch", "rst"] + [
    f"{kind}{bit}" for kind in ("up", "dn") for bit in range(11)]


@pytest.fixture(scope="module")
def core():
    gds = ROOT / "build" / "gds"
    if not (gds / "fib_dac.gds").is_file():
        pytest.fail("build/gds holds no drawn blocks: run make layout first")
    drawn = fibsar_core.Core(str(gds))
    drawn.draw()
    return drawn


def overlap(a, b, margin):
    return a[0] - margin < b[2] and b[0] - margin < a[2] and a[1] - margin < b[3] and b[1] - margin < a[3]


def test_overlap_with_margin():
    assert overlap((0, 0, 1, 1), (1.2, 0, 2, 1), 0.5)
    assert not overlap((0, 0, 1, 1), (1.2, 0, 2, 1), 0.1)
    assert not overlap((1.2, 0, 2, 1), (0, 0, 1, 1), 0.1)


def test_partners_equal_in_length(core):
    pairs = [("topp", "topn")] + [(f"bpp{bit}", f"bpn{bit}") for bit in range(8)]
    for p, n in pairs:
        assert core.lengths[p] == pytest.approx(core.lengths[n], rel=0.02), (p, n)


def test_controls_keep_off_the_summing_nodes_and_vcm(core):
    # the summing nodes run up fib_dac's centre channel, and both they and vcm end in short routes
    channel = [s for net in ("topp", "topn") for s in core.dac.shapes[70]
               if s[3] - s[1] > 5 and abs((s[0] + s[2]) / 2 - core.dac.port(net)[0]) < 0.01]
    assert channel, "no met3 line under fib_dac's summing-node ports"
    guarded = channel + [s for net in ("topp", "topn", "vcm") for s in core.segments[net]]
    for net in CONTROLS:
        for segment in core.segments.get(net, []):
            for shape in guarded:
                assert not overlap(segment, shape, 1.5), (net, segment, shape)


def test_clock_and_decision_stay_off_fib_dac(core):
    for net in ("clkc", "cmp"):
        for segment in core.segments[net]:
            assert not overlap(segment, core.dac.box, 0.5), (net, segment)
