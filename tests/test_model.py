import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fibsar_model  # noqa: E402
import parameters  # noqa: E402

LSB = 2 * 1.2 / 256
SHORT = {"conversions": 1024, "cycles": 495}


def quantised_sndr(amplitude_dbfs, noise_lsb=0.0):
    signal = (10 ** (amplitude_dbfs / 20) * 128) ** 2 / 2
    return 10 * math.log10(signal / (1 / 12 + noise_lsb ** 2))


def with_weight(index, weight):
    weights = list(fibsar_model.FIBONACCI[:fibsar_model.DAC_STEPS])
    weights[index] = weight
    return fibsar_model.Parameters.ideal(weights=tuple(weights))


# transfer

def test_ideal_transfer_at_known_inputs():
    levels = np.array([-120, -86, -52, -18, 17, 51, 85, 119])
    codes = fibsar_model.convert(fibsar_model.Parameters.ideal(), levels * LSB)
    assert list(codes) == [8, 42, 76, 110, 145, 179, 213, 247]


def test_ideal_transfer_rounds_and_clips():
    inputs = np.array([-1.3 / LSB, -127.6, -127.4, -0.4, 0.4, 0.6, 126.4, 126.6, 1.3 / LSB]) * LSB
    codes = fibsar_model.convert(fibsar_model.Parameters.ideal(), inputs)
    assert list(codes) == [0, 0, 1, 128, 128, 129, 254, 255, 255]


def test_ideal_transfer_over_the_whole_range():
    inputs = np.linspace(-1.4, 1.4, 60001)
    codes = fibsar_model.convert(fibsar_model.Parameters.ideal(), inputs)
    assert np.array_equal(codes, fibsar_model.ideal_codes(inputs))


def test_decision_sign_follows_the_residue():
    # a comparator offset of +2 LSB, referred to the input, lowers every code by 2
    gain = 0.5
    shifted = fibsar_model.Parameters.ideal(gain=gain, offset_mv=2 * LSB * gain * 1e3)
    assert fibsar_model.convert(shifted, np.array([10.1 * LSB]))[0] == 136
    assert fibsar_model.convert(shifted, np.array([-10.1 * LSB]))[0] == 116


def test_tracking_lag_follows_the_slope_sign():
    lagging = fibsar_model.Parameters.ideal(tracking=(1e-9, 0.0, 0.0))
    slope = 3 * LSB / 1e-9
    assert fibsar_model.convert(lagging, [0.2 * LSB], [slope])[0] == 125
    assert fibsar_model.convert(lagging, [0.2 * LSB], [-slope])[0] == 131


# SNDR

def test_ideal_sndr_near_nyquist():
    found = fibsar_model.sndr(fibsar_model.Parameters.ideal())
    assert found["amplitude_dbfs"] == pytest.approx(-0.4, abs=0.01)
    assert found["sndr_db"] == pytest.approx(quantised_sndr(-0.4), abs=0.2)


def test_doubled_input_noise_costs_the_expected_sndr():
    one = fibsar_model.sndr(fibsar_model.Parameters.ideal(ktc_noise_mv=0.5 * LSB * 1e3), **SHORT)["sndr_db"]
    two = fibsar_model.sndr(fibsar_model.Parameters.ideal(ktc_noise_mv=1.0 * LSB * 1e3), **SHORT)["sndr_db"]
    assert one - two == pytest.approx(quantised_sndr(-0.4, 0.5) - quantised_sndr(-0.4, 1.0), abs=0.3)


def test_doubled_comparator_noise_costs_the_expected_sndr():
    # well under the last step's 1 u, comparator noise acts as input noise
    gain = 0.4
    noise = [fibsar_model.Parameters.ideal(gain=gain, noise_mv=sigma * LSB * gain * 1e3) for sigma in (0.1, 0.2)]
    one, two = (fibsar_model.sndr(each)["sndr_db"] for each in noise)
    assert one - two == pytest.approx(quantised_sndr(-0.4, 0.1) - quantised_sndr(-0.4, 0.2), abs=0.25)


@pytest.mark.parametrize("error", [-2.0, 2.0])
def test_weight_error_of_either_sign_lowers_sndr(error):
    ideal = fibsar_model.sndr(fibsar_model.Parameters.ideal(), **SHORT)["sndr_db"]
    wrong = fibsar_model.sndr(with_weight(0, 144 + error), **SHORT)["sndr_db"]
    assert wrong < ideal - 1.0


def test_early_settling_error_is_corrected():
    ideal = fibsar_model.sndr(fibsar_model.Parameters.ideal(), **SHORT)["sndr_db"]
    late = fibsar_model.sndr(fibsar_model.Parameters.ideal(settling=0.05), **SHORT)["sndr_db"]
    assert late == pytest.approx(ideal, abs=0.1)


def test_ktc_noise_of_a_known_capacitance():
    # 2 kT/C at 300 K on 400 fF is 144 uV, referred through a gain of 0.5
    assert fibsar_model.ktc_noise_mv(400e-15, 0.5, 300 - 273.15) == pytest.approx(0.2878, rel=1e-3)


# parameters

def test_missing_parameter_fails():
    values = vars(fibsar_model.Parameters.ideal()).copy()
    del values["noise_mv"]
    with pytest.raises(fibsar_model.ParameterError, match="noise_mv"):
        fibsar_model.Parameters.from_dict(values)


@pytest.mark.parametrize("change, message", [
    ({"noise_mv": float("nan")}, "not finite"),
    ({"offset_mv": "0.1"}, "not a number"),
    ({"gain": 0.0}, "positive"),
    ({"weights": (144, 89, 55)}, "3 weights"),
    ({"weights": (14.4, 89, 55, 34, 21, 13, 8, 5, 3, 2, 1)}, "144"),
    ({"tracking": (1e-12,)}, "tracking"),
    ({"ktc_noise_mv": -0.1}, "negative"),
])
def test_garbled_parameter_fails(change, message):
    with pytest.raises(fibsar_model.ParameterError, match=message):
        fibsar_model.Parameters.ideal(**change)


def test_unknown_parameter_fails():
    with pytest.raises(fibsar_model.ParameterError, match="unknown"):
        fibsar_model.Parameters.ideal(offset=0.1)


# block-run readings

def test_figures_take_the_last_printed_value():
    text = "gain = 4.0e-01\nnoise = 1\ngain = 4.5e-01\n"
    assert parameters.figures(text, ["gain"]) == {"gain": 0.45}


@pytest.mark.parametrize("text, message", [
    ("gain = 0.45\n", "not printed: noise_mv"),
    ("gain = 0.45\nnoise_mv = abc\n", "not a number"),
    ("gain = 0.45\nnoise_mv = nan\n", "not finite"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(parameters.BenchError, match=message):
        parameters.figures(text, ["gain", "noise_mv"])


def test_input_pair_is_read_from_the_schematic(tmp_path):
    by_hand = (ROOT / "benches" / "comp_noise.sp").read_text()
    width, length = parameters.input_pair()
    assert f".param pair_w={width:g} pair_l={length:g}" in by_hand.splitlines()
    schematic = tmp_path / "comparator.sp"
    schematic.write_text("xinput_p dp inp tail vss nfet w=4.8 l=2 ad=1\nxinput_n dn inn tail vss nfet w=4.8 l=2 ad=1\n")
    assert parameters.input_pair(schematic) == (4.8, 2.0)


@pytest.mark.parametrize("text, message", [
    ("xinput_p dp inp tail vss nfet w=4.8 l=2\n", "not found"),
    ("xinput_p dp inp tail vss nfet w=4.8 l=2\nxinput_n dn inn tail vss nfet w=4.8 l=1\n", "differ"),
    ("xinput_p dp inp tail vss nfet w=4.8 l=2\nxinput_n dn inn tail vss nfet w={a} l=2\n", "not a number"),
])
def test_missing_or_unequal_input_pair_fails(tmp_path, text, message):
    schematic = tmp_path / "comparator.sp"
    schematic.write_text(text)
    with pytest.raises(parameters.BenchError, match=message):
        parameters.input_pair(schematic)


def test_noise_deck_takes_the_pair_size():
    text = (ROOT / "benches" / "comp_noise.sp").read_text()
    lines = parameters.with_pair_size(text, (4.8, 2.0)).splitlines()
    assert ".param pair_w=4.8 pair_l=2" in lines
    assert not any(line.startswith(".param pair_w=48") for line in lines)
    with pytest.raises(parameters.BenchError, match="0 .param pair_w lines"):
        parameters.with_pair_size("title\nxdut a b comparator\n", (4.8, 2.0))


def test_tracking_fit_recovers_a_known_lag():
    vref = 1.2
    phase = np.arange(32) * 2 * np.pi * 31 / 64
    inputs = vref * np.sin(phase)
    slopes = 2 * np.pi * 484e3 * vref * np.cos(phase)
    errors = -(20e-12 + 50e-12 * (inputs / vref) ** 2) * slopes
    coefficients, left = parameters.tracking_fit(inputs, slopes, errors, vref)
    assert coefficients == pytest.approx((20e-12, 50e-12, 0.0), abs=1e-15)
    assert left < 1e-9


def test_tracking_fit_needs_slopes():
    inputs = np.linspace(-1.2, 1.2, 32)
    with pytest.raises(parameters.BenchError, match="lag fit"):
        parameters.tracking_fit(inputs, np.zeros(32), np.zeros(32), 1.2)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in parameters.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert parameters.main(["model"]) == 1


def test_levels_are_read_from_the_levels_deck():
    assert parameters.level_inputs() == [-120, -86, -52, -18, 17, 51, 85, 119]


def test_parameters_come_back_from_printed_figures():
    typical = fibsar_model.Parameters.ideal(offset_mv=-0.07, noise_mv=0.16, ktc_noise_mv=0.3,
                                            tracking=(29e-12, 54e-12, -30e-12), settling=1e-3)
    printed = {name: weight for name, weight in zip(parameters.WEIGHT_NAMES, typical.weights)}
    printed |= {"gain": 0.5, "offset_mv": -0.07, "noise_mv": 0.16, "ktc_noise_mv": 0.3, "settling_fraction": 1e-3,
                "tracking_t0_ps": 29, "tracking_t2_ps": 54, "tracking_t4_ps": -30}
    found = parameters.from_figures(printed, 1.2)
    assert found.tracking == pytest.approx(typical.tracking)
    assert (found.weights, found.offset_mv, found.ktc_noise_mv) == (typical.weights, -0.07, 0.3)
    del printed["ktc_noise_mv"]
    with pytest.raises(parameters.BenchError, match="ktc_noise_mv"):
        parameters.from_figures(printed, 1.2)


def test_histogram_linearity():
    # loaded by path, because tools/ has a records module of its own
    specification = importlib.util.spec_from_file_location("model_records", ROOT / "model" / "records.py")
    records = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(records)

    assert records.linearity(fibsar_model.Parameters.ideal()) == (pytest.approx(0, abs=0.01),
                                                                  pytest.approx(0, abs=0.01), 0)
    # 1 u on the first weight moves both branches of the first decision apart by 1 LSB in all
    dnl, inl, missing = records.linearity(with_weight(0, 145.0))
    assert dnl == pytest.approx(1.0, abs=0.05)
    assert missing == 0


def test_levels_deck_is_rebuilt_on_the_corner_netlist():
    settings = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    lines = parameters.deck(ROOT / "benches" / "levels.sp", settings).splitlines()
    assert lines[0].startswith("fibsar levels")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not [line for line in lines if line.lower().startswith((".include", ".param vdd"))][2:]
    # the drawn core comes from the corner's netlist as its flat extraction, never from its schematic
    assert not [line for line in lines if line.lower().startswith(".subckt")]
    assert f'sim_args=["{ROOT}/build/rtl/sar_cosim.vvp"]' in "\n".join(lines)
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]


def converter_run(code=147, slope=2e5):
    """Three conversions of a ramp, with rst falling at 0.4, 1.4 and 2.4 us and valid rising 0.5 us later."""
    time = np.arange(0, 3e-6, 1e-9)
    phase = np.mod(time, 1e-6)
    columns = {"time": list(time),
               "v(rst)": list(np.where((phase > 0.4e-6) & (phase < 0.45e-6), 0.0, 1.8)),
               "v(valid)": list(np.where((phase > 0.9e-6) & (phase < 0.95e-6), 1.8, 0.0)),
               "v(vinp_source)": list(0.6 + slope * time / 2),
               "v(vinn_source)": list(0.6 - slope * time / 2)}
    for bit in range(8):
        columns[f"v(q{bit})"] = [1.8 * (code >> bit & 1)] * len(time)
    return columns


def test_sine_inputs_are_read_where_rst_falls():
    inputs, slopes, codes = parameters.sampled_inputs(converter_run(), 1.8, 1.2)
    # within a time step of the falling edges; the rising edges lie 50 ns later
    assert inputs == pytest.approx([2e5 * instant for instant in (0.4e-6, 1.4e-6, 2.4e-6)], abs=2e5 * 1e-9)
    assert slopes == pytest.approx([2e5] * 3, rel=1e-6)
    assert codes == [147] * 3


def test_sine_inputs_need_the_source_vectors():
    columns = converter_run()
    del columns["v(vinn_source)"]
    with pytest.raises(parameters.measure.MeasureError, match="vinn_source"):
        parameters.sampled_inputs(columns, 1.8, 1.2)


def test_sine_deck_is_cut_into_segments():
    assert parameters.sine_segments() == (16, 4)
    settings = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    conversions, decks = parameters.sine_decks(settings)
    assert conversions == 16 and len(decks) == 4
    for segment, text in enumerate(decks):
        lines = text.splitlines()
        assert [line for line in lines if line.startswith(".param segment")] == [f".param segment={segment} conversions=16"]
        written = [line for line in lines if line.startswith("wrdata")]
        assert len(written) == 1 and written[0].startswith(f"wrdata sine{segment}.dat ")
        assert written[0].endswith(" v(rst) v(vinp_source) v(vinn_source)")


@pytest.mark.parametrize("line, message", [("", "0 .param segment lines"),
                                           (".param segment=1 conversions=16", "starts at segment 1"),
                                           (".param segment=0 conversions=sixteen", "not a count"),
                                           (".param segment=0 conversions=24", "do not divide")])
def test_garbled_segment_line_fails(tmp_path, line, message):
    path = tmp_path / "sine.sp"
    path.write_text(f"fibsar sine\n{line}\n.end\n")
    with pytest.raises(parameters.BenchError, match=message):
        parameters.sine_segments(path)


def write_segment(path, code, slope, conversions=3):
    columns = converter_run(code, slope)
    if conversions < 3:
        cut = int(conversions * 1000 + 450)
        columns = {name: values[:cut] for name, values in columns.items()}
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][index]:.12g}" for name in names)
                                for index in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_sine_record_joins_the_segments_in_order(tmp_path):
    write_segment(tmp_path / "sine0.dat", 20, 2e5)
    write_segment(tmp_path / "sine1.dat", 230, -1e5)
    inputs, slopes, codes = parameters.sine_record(tmp_path, 2, 3, 1.8, 1.2)
    assert codes == [20] * 3 + [230] * 3
    assert slopes == pytest.approx([2e5] * 3 + [-1e5] * 3, rel=1e-6)
    assert inputs[3:] == pytest.approx([-1e5 * instant for instant in (0.4e-6, 1.4e-6, 2.4e-6)], abs=2e5 * 1e-9)


def test_short_or_missing_segment_fails(tmp_path):
    write_segment(tmp_path / "sine0.dat", 20, 2e5)
    write_segment(tmp_path / "sine1.dat", 230, -1e5, conversions=2)
    with pytest.raises(parameters.BenchError, match="segment 1: 2 conversions, not 3"):
        parameters.sine_record(tmp_path, 2, 3, 1.8, 1.2)
    (tmp_path / "sine1.dat").unlink()
    with pytest.raises(parameters.measure.MeasureError, match="sine1.dat is missing"):
        parameters.sine_record(tmp_path, 2, 3, 1.8, 1.2)


def counted_jobs(count, failing=None):
    """Jobs that sleep a little and return their index, with the most running at once and the ones called."""
    import threading
    import time
    lock, seen = threading.Lock(), {"running": 0, "most": 0, "called": []}

    def job(index):
        with lock:
            seen["running"] += 1
            seen["most"] = max(seen["most"], seen["running"])
            seen["called"].append(index)
        time.sleep(0.2)
        with lock:
            seen["running"] -= 1
        if index == failing:
            raise parameters.BenchError(f"run {index} failed")
        return index

    return [lambda index=index: job(index) for index in range(count)], seen


def test_jobs_run_side_by_side_within_the_width():
    jobs, seen = counted_jobs(5)
    assert parameters.side_by_side(jobs, 2) == [0, 1, 2, 3, 4]
    assert seen["most"] == 2
    jobs, seen = counted_jobs(3)
    assert parameters.side_by_side(jobs, 1) == [0, 1, 2] and seen["most"] == 1


def test_failed_job_cancels_the_rest():
    jobs, seen = counted_jobs(6, failing=0)
    with pytest.raises(parameters.BenchError, match="run 0 failed"):
        parameters.side_by_side(jobs, 2)
    # the first two run together, and the last can't start before the failure is seen
    assert seen["called"][:2] == [0, 1] and 5 not in seen["called"]


def test_width_is_a_quarter_of_the_cores(monkeypatch):
    for cores, expected in [(2, 1), (4, 1), (8, 2), (16, 4)]:
        monkeypatch.setattr(parameters.os, "sched_getaffinity", lambda pid, cores=cores: set(range(cores)))
        assert parameters.width() == expected
