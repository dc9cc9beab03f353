import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402


def figures(bench, case):
    return getattr(measure, bench)(measure.read_table(CASES / case), 1.8, 1.2) if bench != "sleep" else \
        measure.sleep(measure.read_table(CASES / case))


def test_levels_exact_codes_and_current():
    found = figures("levels", "levels_exact.dat")
    assert [found[f"code{index}"] for index in range(8)] == [8, 42, 76, 110, 145, 179, 213, 247]
    assert found["code_error_lsb"] == 0
    assert found["supply_current_ua"] == pytest.approx(15.0, rel=1e-6)


@pytest.mark.parametrize("case", ["levels_worst_first.dat", "levels_worst_last.dat"])
def test_levels_worst_error_in_either_order(case):
    assert figures("levels", case)["code_error_lsb"] == 3


def test_levels_counts_conversions():
    with pytest.raises(measure.MeasureError, match="7 conversions"):
        figures("levels", "levels_seven.dat")


def test_ideal_code_rounds_and_clips():
    lsb = 2 * 1.2 / 256
    assert measure.ideal_code(17 * lsb, lsb) == 145
    assert measure.ideal_code(-17 * lsb, lsb) == 111
    assert measure.ideal_code(16.6 * lsb, lsb) == 145
    assert measure.ideal_code(200 * lsb, lsb) == 255
    assert measure.ideal_code(-200 * lsb, lsb) == 0


def test_wake_first_code_time():
    found = figures("wake", "wake_exact.dat")
    assert found["code_error_lsb"] == 0
    assert found["first_code_ns"] == pytest.approx(1075, abs=1)


def test_wake_late_code():
    found = figures("wake", "wake_second.dat")
    assert found["code_error_lsb"] == 5
    assert found["first_code_ns"] == pytest.approx(2075, abs=1)


def test_sleep_averages_last_microsecond():
    assert figures("sleep", "sleep_steps.dat")["pd_current_ua"] == pytest.approx(0.3, rel=1e-3)


def test_crossings_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.crossings(time, values, 0.5, rising=True) == [0.5]
    assert measure.crossings(time, values, 0.5, rising=False) == [2.5]


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(CASES / "sleep_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.dat")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(pd)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(measure.MeasureError, match="i\\(vsupply\\)"):
        measure.sleep(measure.read_table(path))


def test_command_fails_without_supplies(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "sleep", "--file", str(CASES / "sleep_steps.dat")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "vdd and vref" in done.stderr


def test_command_prints_figures():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "sleep", "--file", str(CASES / "sleep_steps.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "pd_current_ua = 0.3"


def test_cpu_times(tmp_path):
    import cpu_times

    for bench, point, text in [("levels", "tt", "x\nTotal analysis time (seconds) = 91.5\n"),
                               ("levels", "ss_cold", "Total analysis time (seconds) = 120\n"),
                               ("wake", "tt", "Total analysis time (seconds) = 20.25\n")]:
        folder = tmp_path / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    found, missing = cpu_times.times(tmp_path)
    assert found == {("levels", "tt"): 91.5, ("levels", "ss_cold"): 120.0, ("wake", "tt"): 20.25}
    assert missing == []
    (tmp_path / "spec" / "wake" / "ff_hot").mkdir()
    (tmp_path / "spec" / "wake" / "ff_hot" / "run.log").write_text("the run stopped\n")
    assert cpu_times.main(["cpu_times.py", str(tmp_path)]) == 1
