import math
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
    # 10 uA from vdd at 1.8 V and 5 uA from vref at 1.2 V; a swap of the sources gives 21 uW
    assert found["vdd_current_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["vref_current_ua"] == pytest.approx(5.0, rel=1e-6)
    assert found["analog_power_uw"] == pytest.approx(24.0, rel=1e-6)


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


def vcm(case, after=None):
    return measure.vcm_error(measure.read_table(CASES / case), 1.8, after=after)


@pytest.mark.parametrize("case, signed", [("vcm_worst_first.dat", -7.0), ("vcm_worst_last.dat", 7.0)])
def test_vcm_error_worst_in_either_order(case, signed):
    found = vcm(case)
    # read before the 25 mV reset dip, against the midpoint of the divider's ends (0.91 V)
    assert found["vcm_error_mv"] == pytest.approx(7.0, abs=0.01)
    assert found["vcm_error_signed_mv"] == pytest.approx(signed, abs=0.01)
    assert found["vcm_settled_v"] == pytest.approx(0.91, abs=1e-6)
    assert found["vcm_instants"] == 8


def test_vcm_error_after_release():
    assert vcm("wake_vcm.dat")["vcm_error_signed_mv"] == pytest.approx(-6.0, abs=0.01)
    assert vcm("wake_vcm.dat", after=700e-9)["vcm_error_signed_mv"] == pytest.approx(3.0, abs=0.01)
    with pytest.raises(measure.MeasureError, match="no sampling instant"):
        vcm("wake_vcm.dat", after=2.4e-6)


def test_vcm_error_in_the_command():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "wake", "--file", str(CASES / "wake_vcm.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0 and "vcm_error_mv = 6\n" in done.stdout


def test_vcm_error_missing_divider_end_fails(tmp_path):
    lines = (CASES / "vcm_worst_first.dat").read_text().split("\n")
    lines[1] = lines[1].replace("v(xcore.xcm_main_bottom)", "v(xcore.xcm_main_lower)")
    (tmp_path / "renamed.dat").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="main_bottom"):
        measure.vcm_error(measure.read_table(tmp_path / "renamed.dat"), 1.8)


def test_vcm_error_garbled_value_fails(tmp_path):
    lines = (CASES / "vcm_worst_first.dat").read_text().split("\n")
    words = lines[6].split()
    words[-3] = "0.9l"
    lines[6] = " ".join(words)
    (tmp_path / "garbled.dat").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(tmp_path / "garbled.dat")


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
        folder = tmp_path / "fibsar" / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    found, missing = cpu_times.times(tmp_path)
    assert found == {("fibsar", "levels", "tt"): 91.5, ("fibsar", "levels", "ss_cold"): 120.0,
                     ("fibsar", "wake", "tt"): 20.25}
    assert missing == []
    assert cpu_times.times(tmp_path / "fibsar") == (found, [])
    fault = tmp_path / "fibsar" / "faults" / "cm_gen_header_polarity" / "run" / "spec" / "sleep" / "ff_hot"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("Total analysis time (seconds) = 4.5\n")
    assert cpu_times.times(tmp_path)[0][("fibsar/faults/cm_gen_header_polarity/run", "sleep", "ff_hot")] == 4.5
    (tmp_path / "fibsar" / "spec" / "wake" / "ff_hot").mkdir()
    (tmp_path / "fibsar" / "spec" / "wake" / "ff_hot" / "run.log").write_text("the run stopped\n")
    assert cpu_times.main(["cpu_times.py", str(tmp_path)]) == 1


def test_cpu_times_keep_each_configuration(tmp_path, capsys):
    import cpu_times

    # the same bench name in two configurations, the larger one listed first and then last
    for first, second in [(("fib_dac", "43"), ("fibsar", "41")), (("fib_dac", "12"), ("fibsar", "40"))]:
        for configuration, seconds in (first, second):
            folder = tmp_path / configuration / "spec" / "dac_weights" / "tt"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
        found, missing = cpu_times.times(tmp_path)
        assert found == {("fib_dac", "dac_weights", "tt"): float(first[1]),
                         ("fibsar", "dac_weights", "tt"): float(second[1])} and missing == []
    assert cpu_times.main(["cpu_times.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split() == ["all", "all", "benches", "0.9", "min"]
    assert [line.split()[-2] for line in lines if "all benches" in line] == ["0.2", "0.7", "0.9"]


def test_cpu_times_of_command_benches(tmp_path):
    import cpu_times

    model = tmp_path / "fibsar" / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "command.log").write_text("sndr_db = 48\n")
    for name, seconds in [("ladder", "40"), ("sine0", "200.5"), ("sine1", "210")]:
        (model / f"{name}.sp").write_text("deck\n")
        (model / f"{name}.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    logic = tmp_path / "fibsar" / "spec" / "logic" / "tt"
    logic.mkdir(parents=True)
    (logic / "command.log").write_text("errors = 0\n")
    found, missing = cpu_times.times(tmp_path)
    assert found == {("fibsar", "model", "tt"): 450.5} and missing == []
    (model / "ladder.log").write_text("doAnalyses: TRAN: Timestep too small\n")
    found, missing = cpu_times.times(tmp_path)
    assert found == {("fibsar", "model", "tt"): 410.5} and missing == [str(model / "ladder.log")]
    (model / "ladder.log").unlink()
    assert cpu_times.main(["cpu_times.py", str(tmp_path)]) == 1


def track(case):
    return measure.sampler_track(measure.read_table(CASES / case), 1.8, 1.2)


def test_track_exact_plates():
    found = track("track_exact.dat")
    assert found["tracking_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["instants"] == 32


@pytest.mark.parametrize("case, level", [("track_worst_first.dat", 0.3518), ("track_worst_last.dat", -1.1073)])
def test_track_worst_in_either_order(case, level):
    found = track(case)
    assert found["tracking_error_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert found["worst_input_v"] == pytest.approx(level, abs=1e-3)


def test_track_weighs_plates_as_the_ladder():
    assert track("track_one_plate.dat")["tracking_error_lsb"] == pytest.approx(144 / 512, rel=1e-6)


@pytest.mark.parametrize("case, message", [("track_short.dat", "31 sampling instants"),
                                           ("track_half_scale.dat", "both ends"),
                                           ("track_slow_edge.dat", "already falling")])
def test_track_refuses_bad_runs(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        track(case)


def test_track_missing_plate_fails(tmp_path):
    lines = (CASES / "track_exact.dat").read_text().split("\n")
    names = lines[1].split()
    column = names.index("v(bpn3)")
    cut = [" ".join(word for number, word in enumerate(line.split()) if number != column) for line in lines[1:] if line]
    (tmp_path / "cut.dat").write_text("\n".join(cut) + "\n")
    with pytest.raises(measure.MeasureError, match="v\\(bpn3\\)"):
        measure.sampler_track(measure.read_table(tmp_path / "cut.dat"), 1.8, 1.2)


def sine(case):
    return measure.sine(measure.codes(measure.read_table(CASES / case), 1.8))


def test_sine_ideal_quantiser():
    found = sine("sine_ideal.dat")
    assert found["amplitude_dbfs"] == pytest.approx(-0.4, abs=0.02)
    assert 6.02 * 8 + 1.76 - 0.4 - 1 < found["sndr_db"] < 6.02 * 8 + 1.76 - 0.4 + 1


def test_sine_known_harmonic():
    found = sine("sine_third.dat")
    assert found["sndr_db"] == pytest.approx(20.0, abs=0.05)
    assert found["sfdr_db"] == pytest.approx(20.0, abs=0.05)
    assert found["amplitude_dbfs"] == pytest.approx(20 * math.log10(100 / 128), abs=0.02)


def test_sine_nyquist_bin_counts_once():
    found = sine("sine_nyquist.dat")
    assert found["sndr_db"] == pytest.approx(10 * math.log10(100 ** 2 / 2 / 10 ** 2), abs=0.1)
    assert found["sfdr_db"] == pytest.approx(found["sndr_db"], abs=0.1)


@pytest.mark.parametrize("case", ["sine_worst_low_bin.dat", "sine_worst_high_bin.dat"])
def test_sine_worst_spur_in_either_bin(case):
    found = sine(case)
    assert found["sfdr_db"] == pytest.approx(20.0, abs=0.1)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(100 ** 2 / (10 ** 2 + 5 ** 2)), abs=0.1)


@pytest.mark.parametrize("case, message", [("sine_short.dat", "63 codes"),
                                           ("sine_off_bin.dat", "not coherent"),
                                           ("sine_silent.dat", "not in bin 31")])
def test_sine_refuses_bad_records(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        sine(case)


def test_sine_missing_bit_fails(tmp_path):
    lines = (CASES / "sine_ideal.dat").read_text().split("\n")
    column = lines[1].split().index("v(q3)")
    cut = [" ".join(word for number, word in enumerate(line.split()) if number != column) for line in lines[1:] if line]
    (tmp_path / "cut.dat").write_text("\n".join(cut) + "\n")
    with pytest.raises(measure.MeasureError, match="v\\(q3\\)"):
        measure.codes(measure.read_table(tmp_path / "cut.dat"), 1.8)


def test_sine_garbled_file_fails(tmp_path):
    lines = (CASES / "sine_ideal.dat").read_text().split("\n")
    lines[40] = lines[40].replace("e", "?", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "sine", "--file", str(tmp_path / "garbled.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0 and "not a number" in done.stderr and "sndr_db" not in done.stdout


def test_sine_command_prints_figures():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "sine", "--file", str(CASES / "sine_third.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0 and "sndr_db = 19.97" in done.stdout


# input common mode and reference

INTERFACE_VDD = 1.8
INTERFACE_LSB = 2 * 1.2 / 256
INTERFACE_NAMES = ["v(pd)", "v(rst)", "v(valid)", *[f"v(q{bit})" for bit in range(7, -1, -1)],
                   "v(vinp_source)", "v(vinn_source)", "v(vref_source)", "v(vref)", "i(vreference)"]


def pwl_at(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (start, first), (stop, second) in zip(points, points[1:]):
        if start <= when <= stop:
            return first if stop == start else first + (second - first) * (when - start) / (stop - start)
    return points[-1][1]


def edge(points, when, value):
    points += [(when, points[-1][1]), (when + 1e-9, value)]


def interface_columns(levels, codes, modes, base=3e-6, pulse=50e-6, source_ohms=1000.0, sign=-1):
    """Back-to-back conversions at 1 MS/s with level and common mode i at sampling instant i and code i
    at valid edge i. vref draws base plus a 20 ns pulse in each conversion through source_ohms, and a
    surge of ten times base until shortly before the first valid edge."""
    first = 322.5e-9
    signals = {name: [(0.0, 0.0)] for name in INTERFACE_NAMES}
    signals["v(rst)"] = [(0.0, INTERFACE_VDD)]
    signals["v(vinp_source)"] = [(0.0, modes[0] + levels[0] * INTERFACE_LSB / 2)]
    signals["v(vinn_source)"] = [(0.0, modes[0] - levels[0] * INTERFACE_LSB / 2)]
    current = signals["i(vreference)"] = [(0.0, 10 * base)]
    edge(current, first + 700e-9, base)
    for index, code in enumerate(codes):
        start = first + index * 1e-6
        edge(signals["v(rst)"], start + 93.75e-9, 0.0)
        edge(signals["v(rst)"], start + 906.25e-9, INTERFACE_VDD)
        edge(current, start + 200e-9 - 0.5e-9, base + pulse)
        edge(current, start + 220e-9 - 0.5e-9, base)
        if index + 1 < len(levels):
            level, mode = levels[index + 1], modes[index + 1]
            edge(signals["v(vinp_source)"], start + 300e-9, mode + level * INTERFACE_LSB / 2)
            edge(signals["v(vinn_source)"], start + 300e-9, mode - level * INTERFACE_LSB / 2)
        edge(signals["v(valid)"], start + 875e-9, INTERFACE_VDD)
        edge(signals["v(valid)"], start + 937.5e-9, 0.0)
        for bit in range(8):
            edge(signals[f"v(q{bit})"], start + 875e-9, INTERFACE_VDD if code >> bit & 1 else 0.0)
    stop = first + len(codes) * 1e-6 + 100e-9
    times = sorted({0.0, stop, *(when for points in signals.values() for when, _ in points if 0 <= when <= stop)})
    columns = {"time": times}
    for name in INTERFACE_NAMES:
        columns[name] = [pwl_at(signals[name], when) for when in times]
    columns["v(vref_source)"] = [1.2] * len(times)
    columns["v(vref)"] = [1.2 - source_ohms * value for value in columns["i(vreference)"]]
    columns["i(vreference)"] = [sign * value for value in columns["i(vreference)"]]
    return columns


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


INTERFACE_LEVELS = [-126.3, -63.4, -0.3, 0.7, 40.6, 125.7]
INTERFACE_IDEAL = [2, 65, 128, 129, 169, 254]


def common_mode_run(low_codes=INTERFACE_IDEAL, high_codes=INTERFACE_IDEAL, low=0.5, high=0.7):
    modes = [low] * len(low_codes) + [high] * len(high_codes)
    return interface_columns(INTERFACE_LEVELS[:len(low_codes)] + INTERFACE_LEVELS[:len(high_codes)],
                             [*low_codes, *high_codes], modes)


def common_mode(columns):
    return measure.common_mode(columns, INTERFACE_VDD, 1.2)


def test_common_mode_exact_codes():
    found = common_mode(common_mode_run())
    assert found["code_error_lsb"] == 0
    assert found["low_cm_v"] == pytest.approx(0.5, abs=1e-9)
    assert found["high_cm_v"] == pytest.approx(0.7, abs=1e-9)


def worse(codes, index, step):
    changed = list(codes)
    changed[index] += step
    return changed


@pytest.mark.parametrize("low_codes, high_codes, low_error, high_error", [
    (worse(INTERFACE_IDEAL, 1, 3), worse(INTERFACE_IDEAL, 4, -1), 3, 1),
    (worse(INTERFACE_IDEAL, 1, 1), worse(INTERFACE_IDEAL, 4, -3), 1, 3),
    (worse(worse(INTERFACE_IDEAL, 0, 3), 5, -1), INTERFACE_IDEAL, 3, 0),
    (worse(worse(INTERFACE_IDEAL, 0, 1), 5, -3), INTERFACE_IDEAL, 3, 0),
])
def test_common_mode_worst_in_either_order(low_codes, high_codes, low_error, high_error):
    found = common_mode(common_mode_run(low_codes, high_codes))
    assert (found["low_error_lsb"], found["high_error_lsb"]) == (low_error, high_error)
    assert found["code_error_lsb"] == 3


def test_common_mode_ends_taken_by_level_not_order():
    found = common_mode(common_mode_run(worse(INTERFACE_IDEAL, 2, 2), INTERFACE_IDEAL, low=0.7, high=0.5))
    assert found["low_cm_v"] == pytest.approx(0.5, abs=1e-9)
    assert (found["low_error_lsb"], found["high_error_lsb"]) == (0, 2)


@pytest.mark.parametrize("run, message", [
    (lambda: common_mode_run(high_codes=INTERFACE_IDEAL[:5]), "11 conversions"),
    (lambda: common_mode_run(low=0.6, high=0.62), "two common modes"),
    (lambda: interface_columns(INTERFACE_LEVELS * 2, INTERFACE_IDEAL * 2, [0.5] * 7 + [0.7] * 5), "7 conversions at the low"),
    (lambda: interface_columns(INTERFACE_LEVELS * 2, INTERFACE_IDEAL * 2, [0.5] * 5 + [0.51] + [0.7] * 6), "moves by 10"),
])
def test_common_mode_refuses_bad_runs(run, message):
    with pytest.raises(measure.MeasureError, match=message):
        common_mode(run())


def reference(columns):
    return measure.reference(columns, INTERFACE_VDD, 1.2)


def test_reference_charge_and_source():
    found = reference(interface_columns(INTERFACE_LEVELS, INTERFACE_IDEAL, [0.6] * 6))
    assert found["code_error_lsb"] == 0
    assert found["charge_pc"] == pytest.approx(4.0, rel=1e-6)
    assert found["current_ua"] == pytest.approx(4.0, rel=1e-6)
    assert found["source_ohms"] == pytest.approx(1000, rel=1e-6)
    assert found["dip_mv"] == pytest.approx(53, rel=1e-6)


def test_reference_source_read_back():
    found = reference(interface_columns(INTERFACE_LEVELS, INTERFACE_IDEAL, [0.6] * 6, source_ohms=200))
    assert found["source_ohms"] == pytest.approx(200, rel=1e-6)
    assert found["dip_mv"] == pytest.approx(10.6, rel=1e-6)


@pytest.mark.parametrize("codes", [worse(worse(INTERFACE_IDEAL, 1, 3), 4, -1), worse(worse(INTERFACE_IDEAL, 1, -1), 4, 3)])
def test_reference_worst_in_either_order(codes):
    assert reference(interface_columns(INTERFACE_LEVELS, codes, [0.6] * 6))["code_error_lsb"] == 3


def test_reference_refuses_reversed_current():
    with pytest.raises(measure.MeasureError, match="no charge"):
        reference(interface_columns(INTERFACE_LEVELS, INTERFACE_IDEAL, [0.6] * 6, sign=1))


def test_reference_counts_conversions():
    with pytest.raises(measure.MeasureError, match="5 conversions"):
        reference(interface_columns(INTERFACE_LEVELS[:5], INTERFACE_IDEAL[:5], [0.6] * 5))


def test_reference_missing_vector_fails():
    columns = interface_columns(INTERFACE_LEVELS, INTERFACE_IDEAL, [0.6] * 6)
    del columns["v(vref)"]
    with pytest.raises(measure.MeasureError, match="v\\(vref\\)"):
        reference(columns)


def run_measure(bench, path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), bench, "--file", str(path),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)


def test_reference_command_prints_figures(tmp_path):
    write_columns(tmp_path / "reference.dat", interface_columns(INTERFACE_LEVELS, INTERFACE_IDEAL, [0.6] * 6))
    done = run_measure("reference", tmp_path / "reference.dat")
    assert done.returncode == 0 and "charge_pc = 4\n" in done.stdout and "source_ohms = 1000\n" in done.stdout


@pytest.mark.parametrize("bench", ["common_mode", "reference"])
def test_interface_garbled_or_missing_file_fails(tmp_path, bench):
    write_columns(tmp_path / "run.dat", common_mode_run())
    lines = (tmp_path / "run.dat").read_text().split("\n")
    lines[30] = lines[30].replace("e", "?", 1)
    (tmp_path / "run.dat").write_text("\n".join(lines))
    for path, message in [(tmp_path / "run.dat", "not a number"), (tmp_path / "absent.dat", "missing")]:
        done = run_measure(bench, path)
        assert done.returncode != 0 and message in done.stderr and "code_error_lsb" not in done.stdout


# idle sleep

def idle_case(case, run=measure.idle):
    return run(measure.read_table(CASES / case), 1.8, 1.2)


def test_idle_exact_code_time_and_charge():
    found = idle_case("idle_exact.dat")
    assert found["code_error_lsb"] == 0 and found["first_code"] == 38
    # from the rising edge of start at 446 ns, not the clock edge at 447.5 ns or the falling edge
    assert found["first_code_ns"] == pytest.approx(876.5, abs=0.05)
    assert found["doze_vdd_ua"] == pytest.approx(0.001, rel=1e-6)
    assert found["doze_vref_ua"] == pytest.approx(0.0001, rel=1e-6)
    assert found["charge_vdd_pc"] == pytest.approx(40, rel=1e-6)
    assert found["charge_vref_pc"] == pytest.approx(4, rel=1e-6)
    assert found["energy_pj"] == pytest.approx(1.8 * 40 + 1.2 * 4, rel=1e-6)
    assert found["current_100ksps_ua"] == pytest.approx(4.4 + 0.9 * 0.0011, rel=1e-6)
    assert found["current_10ksps_ua"] == pytest.approx(0.44 + 0.99 * 0.0011, rel=1e-6)


def test_idle_time_follows_the_start_edge():
    assert idle_case("idle_late_start.dat")["first_code_ns"] == pytest.approx(510 + 875 - 480, abs=0.05)


def test_idle_wrong_code_leaves_time_unprinted():
    found = idle_case("idle_wrong_code.dat")
    assert found["code_error_lsb"] == 3 and "first_code_ns" not in found


@pytest.mark.parametrize("case, message", [("idle_awake.dat", "not dozing"), ("idle_short.dat", "ends before"),
                                           ("idle_twice.dat", "2 start edges"), ("idle_no_doze.dat", "v\\(doze\\)")])
def test_idle_refuses_bad_runs(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        idle_case(case)


def test_average_current_between_conversions():
    assert measure.average_current(44e-12, 1.1e-9, 1e5, 1e-6) == pytest.approx(4.4e-6 + 0.9 * 1.1e-9, rel=1e-9)
    assert measure.average_current(44e-12, 1.1e-9, 1e6, 1e-6) == pytest.approx(44e-6, rel=1e-9)
    for rate in (2e6, 0):
        with pytest.raises(measure.MeasureError, match="does not fit"):
            measure.average_current(44e-12, 1.1e-9, rate, 1e-6)


def test_record_exact_rate_current_and_drift():
    found = idle_case("record_exact.dat", measure.idle_record)
    assert found["conversions"] == 3 and found["code_error_lsb"] == 0
    assert found["rate_sps"] == pytest.approx(1e5, rel=1e-6)
    assert found["last_code_ns"] == pytest.approx(876.5, abs=0.05)
    assert found["vcm_drift_mv"] == pytest.approx(-2, abs=1e-6)
    assert found["idle_us"] == pytest.approx(10.446 - 1.4485, abs=1e-3)
    # one conversion of 44 pC with its two 1 ns current edges, and the doze current for the rest of 10 us
    assert found["average_current_ua"] == pytest.approx((44.044 + 1.1e-3 * 9) / 10, rel=1e-4)
    assert found["energy_pj"] == pytest.approx(76.8, rel=1e-6)


@pytest.mark.parametrize("case, last", [("record_worst_first.dat", 1), ("record_worst_last.dat", 3)])
def test_record_worst_code_in_either_order(case, last):
    found = idle_case(case, measure.idle_record)
    assert found["code_error_lsb"] == 3 and found["last_code_error_lsb"] == last
    assert ("last_code_ns" in found) == (last <= 2)


def test_record_needs_two_starts():
    with pytest.raises(measure.MeasureError, match="1 start edges"):
        idle_case("record_one_start.dat", measure.idle_record)


def test_idle_garbled_file_fails(tmp_path):
    lines = (CASES / "idle_exact.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "idle.dat").write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "idle", "--file", str(tmp_path / "idle.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_idle_command_prints_figures():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "idle", "--file", str(CASES / "idle_exact.dat"),
                           "--vdd", "1.8", "--vref", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0 and "first_code_ns = 876.5" in done.stdout.splitlines()


def test_cpu_times_wall_time_from_the_command_file(tmp_path, capsys):
    import os
    import cpu_times

    # a deck run of 120 s and a command that runs no deck for 300 s, started at 1000 s
    level = tmp_path / "fibsar" / "spec" / "levels" / "tt"
    flow = tmp_path / "fibsar" / "spec" / "flow" / "tt"
    for folder, log, seconds in [(level, "run.log", 120), (flow, "command.log", 300)]:
        folder.mkdir(parents=True)
        (folder / log).write_text("Total analysis time (seconds) = 100\n" if log == "run.log" else "violations = 0\n")
        (folder / f"{log}.cmd").write_text("cd . && tool\n")
        os.utime(folder / f"{log}.cmd", (1000, 1000))
        os.utime(folder / log, (1000 + seconds, 1000 + seconds))
    assert cpu_times.walls(tmp_path) == {("fibsar", "levels", "tt"): 120.0, ("fibsar", "flow", "tt"): 300.0}
    assert cpu_times.main(["cpu_times.py", str(tmp_path)]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["fibsar", "levels", "longest", "100.0", "s,", "longest", "wall", "time", "120.0", "s"] in lines
    assert ["fibsar", "flow", "longest", "no", "deck,", "longest", "wall", "time", "300.0", "s"] in lines
    (level / "run.log.cmd").unlink()
    assert cpu_times.walls(tmp_path) == {("fibsar", "flow", "tt"): 300.0}
