import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic  # noqa: E402


def read(case):
    return (CASES / case).read_text()


def test_passing_bench_reads_zero():
    assert logic.summary(read("logic_pass.log"), "failures") == 0


def test_failure_count_is_read_as_printed():
    assert logic.summary(read("logic_failures.log"), "failures") == 6136


def test_unknown_outputs_known_answer():
    assert logic.summary(read("logic_reset.log"), "unknown_outputs") == 960


def test_figure_of_the_other_bench_is_not_taken():
    with pytest.raises(logic.LogicError, match="no summary line"):
        logic.summary(read("logic_reset.log"), "failures")


@pytest.mark.parametrize("case, message", [("logic_missing.log", "no summary line"),
                                           ("logic_garbled.log", "unreadable summary line"),
                                           ("logic_twice.log", "2 summary lines")])
def test_bad_summary_fails(case, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.summary(read(case), "failures")


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no summary line"):
        logic.summary("", "unknown_outputs")


def test_failed_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.bench("no_such_bench", "failures")


# kit cell models
def test_cell_models_in_order(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    folder.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd.v", "primitives.v"):
        (folder / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert logic.cell_models() == [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def test_cell_models_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError, match="PDK_ROOT"):
        logic.cell_models()


def test_cell_models_of_a_missing_kit_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.LogicError, match="missing cell models"):
        logic.cell_models()


def test_cell_models_with_one_file_missing_fail(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    folder.mkdir(parents=True)
    (folder / "primitives.v").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogicError, match="sky130_fd_sc_hd.v"):
        logic.cell_models()


# annotated share of the flow's power script
ANNOTATION = ROOT / "flow" / "annotation.tcl"


def annotated_share(report):
    # tclsh reading its script from stdin exits 0 on an error, so the script is a file
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "share.tcl"
        script.write_text(f"source {{{ANNOTATION}}}\nputs [annotated_share {{{report}}}]\n")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_share_known_answer():
    done = annotated_share("vcd          900\nunannotated    100\nUnannotated pins:\n")
    assert done.returncode == 0 and float(done.stdout) == pytest.approx(90.0)


def test_share_counts_every_source_in_either_order():
    done = annotated_share("unannotated 300\nvcd 100\n")
    assert float(done.stdout) == pytest.approx(25.0)


def test_share_of_a_full_record():
    assert float(annotated_share("vcd 1211\nunannotated 0\n").stdout) == pytest.approx(100.0)


@pytest.mark.parametrize("report", ["", "unannotated 1211\n", "vcd many\nunannotated 0\n"])
def test_share_without_a_record_fails(report):
    done = annotated_share(report)
    assert done.returncode != 0 and "no pin counts" in done.stderr
