#!/usr/bin/env python3
"""Block runs at one corner, the model parameters that they give, and the model and agreement benches."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import fibsar_model  # noqa: E402
import measure  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ("sampler", "fib_dac", "comparator", "cm_gen", "fibsar_core")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP")

# the settings that signoff gives its own ngspice runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NOISE_FIGURES = ("window_ns", "gm_mean_us", "gamma", "noise_mv", "window_noise_mv", "noise_ratio")
WEIGHT_NAMES = [f"weight_{weight}" for weight in fibsar_model.FIBONACCI[:fibsar_model.DAC_STEPS]]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUPPLY_PARAMETERS = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
INPUT_DEVICE = re.compile(r"^xinput_([pn])\s.*\bw\s*=\s*(\S+)\s+l\s*=\s*(\S+)", re.IGNORECASE)
PAIR_PARAMETERS = re.compile(r"^\s*\.param\s+pair_w\s*=", re.IGNORECASE)
SEGMENT_PARAMETERS = re.compile(r"^\s*\.param\s+segment=(\S+)\s+conversions=(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def corner():
    if missing := [name for name in ENVIRONMENT if not os.environ.get(name)]:
        raise BenchError(f"not set: {', '.join(missing)} (run this as a signoff command bench)")
    found = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number") from None
    return found


def body(path):
    """The lines of a deck without its cells and its own vdd and vref, with other includes inlined.

    Cells and supplies come from the corner's netlist and header. $ROOT is written out, because
    signoff does not serve these decks itself."""
    lines = []
    for line in path.read_text().splitlines():
        if SUPPLY_PARAMETERS.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include[1]).resolve()
            if target.parent == ROOT / "circuits" and target.stem in CELLS:
                continue
            if not target.is_file():
                raise BenchError(f"{path}: include {include[1]} is missing")
            lines += body_of_include(target)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def body_of_include(path):
    lines = body(path)
    return [line for line in lines if line.strip().lower() != ".end"]


def deck(path, settings):
    """A bench deck rebuilt on the corner's header and netlist."""
    lines = body(path)
    title, rest = lines[0], lines[1:]
    return "\n".join([title, f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}",
                      *rest]) + "\n"


def start(name, text, folder):
    """Starts one deck in folder and returns the running ngspice, whose output goes to NAME.log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, running, folder):
    """Waits for a deck started by start() and returns its output."""
    folder = Path(folder)
    code = running.wait()
    output = (folder / f"{name}.log").read_text()
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {folder / name}.log")
    if errors := [line.strip() for line in output.splitlines() if ERROR.match(line)]:
        raise BenchError(f"{name}: {errors[0]}")
    return output


def simulate(name, text, folder):
    """Runs one deck in folder and returns its output, which is also kept as NAME.log."""
    return finish(name, start(name, text, folder), folder)


def figures(text, names, source="run"):
    """The named figures printed as 'name = number'; the last one printed counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}: {match[1]} = {match[2]} is not finite")
            found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"{source}: not printed: {', '.join(missing)}")
    return found


# block runs

def ladder(settings, folder):
    text = deck(BENCHES / "ladder_extracted.sp", settings)
    return figures(simulate("ladder", text, folder), [*WEIGHT_NAMES, "gain"], "ladder")


def comparator_offset(settings, folder):
    text = deck(BENCHES / "comp_offset.sp", settings)
    return figures(simulate("comp_offset", text, folder), ["offset_signed_mv"], "comp_offset")


def input_pair(path=ROOT / "circuits" / "comparator.sp"):
    """Width and length (um) of the comparator's input devices, which must be equal."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        if match := INPUT_DEVICE.match(line):
            try:
                sizes[match[1]] = (float(match[2]), float(match[3]))
            except ValueError:
                raise BenchError(f"{path}: input device size {match[2]}/{match[3]} is not a number") from None
    if set(sizes) != {"p", "n"}:
        raise BenchError(f"{path}: xinput_p and xinput_n with w and l not found")
    if sizes["p"] != sizes["n"]:
        raise BenchError(f"{path}: the input devices differ, {sizes['p']} and {sizes['n']}")
    return sizes["p"]


def with_pair_size(text, size):
    """The noise deck with the input device size of the schematic in place of its own."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if PAIR_PARAMETERS.match(line)]
    if len(found) != 1:
        raise BenchError(f"the noise deck has {len(found)} .param pair_w lines, not 1")
    lines[found[0]] = f".param pair_w={size[0]:g} pair_l={size[1]:g}"
    return "\n".join(lines) + "\n"


def comparator_noise(settings, folder, names=("noise_mv", "window_noise_mv")):
    text = with_pair_size(deck(BENCHES / "comp_noise.sp", settings), input_pair())
    return figures(simulate("comp_noise", text, folder), list(names), "comp_noise")


def noise_bench(settings, folder):
    return comparator_noise(settings, folder, NOISE_FIGURES)


def step_settling(settings, folder):
    text = deck(BENCHES / "model" / "step_settling.sp", settings)
    return figures(simulate("step_settling", text, folder), ["step_v", "settling_fraction", "top_capacitance_ff"],
                   "step_settling")


def tracking_errors(columns, vdd, vref, lead=measure.TRACK_LEAD, expected=measure.TRACK_INSTANTS):
    """Differential input (V), its slope (V/s) and the sampled error (V) at every sampling instant."""
    time, reset, plus, minus = measure.need(columns, "time", "v(rst)", "v(vinp)", "v(vinn)")
    instants = measure.crossings(time, reset, vdd / 2, rising=False)
    if len(instants) != expected:
        raise BenchError(f"{len(instants)} sampling instants, not {expected}")
    inputs, slopes, errors = [], [], []
    for instant in instants:
        reading = instant - lead
        difference = measure.value_at(time, plus, reading) - measure.value_at(time, minus, reading)
        earlier = measure.value_at(time, plus, reading - 10e-9) - measure.value_at(time, minus, reading - 10e-9)
        held = measure.held(columns, "p", reading) - measure.held(columns, "n", reading)
        inputs.append(difference)
        slopes.append((difference - earlier) / 10e-9)
        errors.append(held - difference)
    if max(inputs) < 0.9 * vref or min(inputs) > -0.9 * vref:
        raise BenchError("the sampled input does not reach both ends of the range")
    return np.array(inputs), np.array(slopes), np.array(errors)


def tracking_fit(inputs, slopes, errors, vref):
    """Lag coefficients (s) of error = -(t0 + t2 x^2 + t4 x^4) * slope, with x = input / vref, and the
    rms of what the fit leaves, in V."""
    x = inputs / vref
    basis = np.column_stack([-slopes, -slopes * x ** 2, -slopes * x ** 4])
    if np.linalg.matrix_rank(basis) < 3:
        raise BenchError("the sampling instants do not cover enough slopes and levels for the lag fit")
    coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
    left = errors - basis @ coefficients
    return tuple(float(value) for value in coefficients), float(np.sqrt(np.mean(left ** 2)))


def sampler_tracking(settings, folder):
    text = deck(BENCHES / "sampler_track.sp", settings)
    simulate("sampler_track", text, folder)
    try:
        columns = measure.read_table(Path(folder) / "sampler_track.dat")
    except measure.MeasureError as error:
        raise BenchError(f"sampler_track: {error}") from None
    vref = settings["SIGNOFF_VREF"]
    inputs, slopes, errors = tracking_errors(columns, settings["SIGNOFF_VDD"], vref)
    coefficients, left = tracking_fit(inputs, slopes, errors, vref)
    lsb = 2 * vref / fibsar_model.CODES
    return {"tracking": coefficients, "tracking_error_lsb": float(np.max(np.abs(errors)) / lsb),
            "tracking_fit_lsb": left / lsb}


def block_parameters(settings, folder, tracking=True):
    """The model's parameters from this corner's block runs, and the figures that they came from.

    With tracking False the sampler is not run and its lag coefficients are zero. That model gives
    the same codes for inputs that are held through their sampling instants, because the lag
    terms scale with the input slope."""
    weights = ladder(settings, folder)
    offset = comparator_offset(settings, folder)
    noise = comparator_noise(settings, folder)
    settling = step_settling(settings, folder)
    lag = sampler_tracking(settings, folder) if tracking else {"tracking": (0.0, 0.0, 0.0)}

    capacitance = 1e-15 * settling["top_capacitance_ff"]
    if capacitance <= 0:
        raise BenchError(f"step_settling: top capacitance of {settling['top_capacitance_ff']} fF")
    ktc = fibsar_model.ktc_noise_mv(capacitance, weights["gain"], settings["SIGNOFF_TEMP"])
    parameters = fibsar_model.Parameters(
        vref=settings["SIGNOFF_VREF"], weights=tuple(weights[name] for name in WEIGHT_NAMES), gain=weights["gain"],
        offset_mv=offset["offset_signed_mv"], noise_mv=noise["noise_mv"], ktc_noise_mv=ktc,
        tracking=lag["tracking"], settling=settling["settling_fraction"])

    lsb_mv = 1e3 * 2 * parameters.vref / fibsar_model.CODES
    shown = dict(weights)
    shown |= {"offset_mv": offset["offset_signed_mv"], "offset_lsb": offset["offset_signed_mv"] / weights["gain"] / lsb_mv,
              "noise_mv": noise["noise_mv"], "noise_lsb": noise["noise_mv"] / weights["gain"] / lsb_mv,
              "window_noise_mv": noise["window_noise_mv"], "top_capacitance_ff": settling["top_capacitance_ff"],
              "ktc_noise_mv": ktc, "ktc_noise_lsb": ktc / lsb_mv, "settling_fraction": settling["settling_fraction"],
              "settling_lsb": settling["settling_fraction"] * fibsar_model.FIBONACCI[0] / 2}
    if tracking:
        shown |= {"tracking_error_lsb": lag["tracking_error_lsb"], "tracking_fit_lsb": lag["tracking_fit_lsb"]}
        shown |= {f"tracking_t{power}_ps": 1e12 * value for power, value in zip((0, 2, 4), parameters.tracking)}
    return parameters, shown


def from_figures(found, vref):
    """The parameter set back from the figures that a model or agreement run printed."""
    names = [*WEIGHT_NAMES, "gain", "offset_mv", "noise_mv", "ktc_noise_mv", "settling_fraction",
             "tracking_t0_ps", "tracking_t2_ps", "tracking_t4_ps"]
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    return fibsar_model.Parameters(
        vref=vref, weights=tuple(found[name] for name in WEIGHT_NAMES), gain=found["gain"],
        offset_mv=found["offset_mv"], noise_mv=found["noise_mv"], ktc_noise_mv=found["ktc_noise_mv"],
        tracking=tuple(1e-12 * found[f"tracking_t{power}_ps"] for power in (0, 2, 4)),
        settling=found["settling_fraction"])


# benches

def level_inputs(path=BENCHES / "levels.sp"):
    """The levels deck's inputs in LSB, in conversion order."""
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith(".param c0="):
            pairs = dict(word.split("=") for word in line.split()[1:])
            return [float(pairs[f"c{index}"]) for index in range(len(pairs))]
    raise BenchError(f"{path} sets no level c0")


def agreement_bench(settings, folder):
    """The model against the transistors on the levels deck.

    The levels are held while they are sampled, so the sampler's lag is left out of the block runs."""
    levels = level_inputs()
    parameters, shown = block_parameters(settings, folder, tracking=False)
    simulate("levels", deck(BENCHES / "levels.sp", settings), folder)

    lsb = 2 * parameters.vref / fibsar_model.CODES
    model_codes = fibsar_model.convert(parameters, np.array(levels) * lsb)
    try:
        columns = measure.read_table(Path(folder) / "levels.dat")
        transistors = measure.levels(columns, settings["SIGNOFF_VDD"], parameters.vref, expected=len(levels))
    except measure.MeasureError as error:
        raise BenchError(f"levels: {error}") from None
    codes = [transistors[f"code{index}"] for index in range(len(levels))]

    result = {f"code{index}": code for index, code in enumerate(codes)}
    result |= {f"model_code{index}": int(code) for index, code in enumerate(model_codes)}
    result["rms_lsb"] = float(np.sqrt(np.mean((np.array(codes) - model_codes) ** 2)))
    return result | shown


def sampled_inputs(columns, vdd, vref):
    """Differential source input and its slope at every sampling instant of a converter run, with the codes.

    The instant is where rst falls through vdd/2, as in the levels measurement, so the model sees the
    transistors' own sampling instants and not the deck's nominal ones."""
    lsb = 2 * vref / fibsar_model.CODES
    time, plus, minus = measure.need(columns, "time", "v(vinp_source)", "v(vinn_source)")
    inputs, slopes, codes = [], [], []
    for instant, _, code, _ in measure.conversions(columns, vdd, lsb):
        inputs.append(measure.value_at(time, plus, instant) - measure.value_at(time, minus, instant))
        later = measure.value_at(time, plus, instant + 1e-9) - measure.value_at(time, minus, instant + 1e-9)
        earlier = measure.value_at(time, plus, instant - 1e-9) - measure.value_at(time, minus, instant - 1e-9)
        slopes.append((later - earlier) / 2e-9)
        codes.append(code)
    return np.array(inputs), np.array(slopes), codes


def sine_segments(path=BENCHES / "sine.sp", record=measure.SINE_CONVERSIONS):
    """Conversions in each segment of the sine deck, and the number of segments that make up the record."""
    found = [match for line in path.read_text().splitlines() if (match := SEGMENT_PARAMETERS.match(line))]
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} .param segment lines, not 1")
    if found[0][1] != "0":
        raise BenchError(f"{path} starts at segment {found[0][1]}, not 0")
    try:
        conversions = int(found[0][2])
    except ValueError:
        raise BenchError(f"{path}: {found[0][2]} conversions a segment is not a count") from None
    if conversions <= 0 or record % conversions:
        raise BenchError(f"{conversions} conversions a segment do not divide the {record} of the record")
    return conversions, record // conversions


def sine_decks(settings):
    """One deck for each segment of the sine record, with rst and the source inputs saved beside the codes."""
    conversions, count = sine_segments()
    extra = " v(rst) v(vinp_source) v(vinn_source)"
    decks = []
    for segment in range(count):
        lines = deck(BENCHES / "sine.sp", settings).splitlines()
        changed = 0
        for index, text in enumerate(lines):
            if SEGMENT_PARAMETERS.match(text):
                lines[index] = f".param segment={segment} conversions={conversions}"
            elif text.startswith(("save v(valid)", "wrdata sine.dat")):
                lines[index] = text.replace("sine.dat", f"sine{segment}.dat") + extra
                changed += 1
        if changed != 2:
            raise BenchError("the sine deck no longer has the save and wrdata lines that this bench extends")
        decks.append("\n".join(lines) + "\n")
    return conversions, decks


def sine_record(folder, count, conversions, vdd, vref):
    """Inputs, slopes and codes of the whole record, segment after segment."""
    inputs, slopes, codes = [], [], []
    for segment in range(count):
        columns = measure.read_table(Path(folder) / f"sine{segment}.dat")
        found = sampled_inputs(columns, vdd, vref)
        if len(found[2]) != conversions:
            raise BenchError(f"sine segment {segment}: {len(found[2])} conversions, not {conversions}")
        inputs += list(found[0])
        slopes += list(found[1])
        codes += found[2]
    return np.array(inputs), np.array(slopes), codes


def side_by_side(jobs, width):
    """Calls jobs, at most width at once and in the order given, and returns their results in order.

    The first failure cancels the jobs not yet begun, and is raised once the running ones have ended."""
    with ThreadPoolExecutor(width) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def width():
    """Runs that a command bench keeps going at once: a quarter of its cores.

    signoff gives a command bench one core and runs other benches on the rest. More runs than
    cores slow every run by far more than they gain, because the runs share the caches."""
    return max(1, len(os.sched_getaffinity(0)) // 4)


def model_bench(settings, folder):
    """The model's SNDR, the transistor sine and the model on the transistor sine's own input.

    The block runs go first, and the segments of the transistor sine run beside them as far as the
    width allows."""
    conversions, decks = sine_decks(settings)
    segments = [lambda name=f"sine{segment}", text=text: simulate(name, text, folder)
                for segment, text in enumerate(decks)]
    (parameters, shown), *_ = side_by_side([lambda: block_parameters(settings, folder), *segments], width())
    result = fibsar_model.sndr(parameters)
    try:
        inputs, slopes, codes = sine_record(folder, len(decks), conversions, settings["SIGNOFF_VDD"], parameters.vref)
        transistors = measure.sine(codes)
        model = measure.sine([int(code) for code in fibsar_model.convert(parameters, inputs, slopes)])
    except measure.MeasureError as error:
        raise BenchError(f"sine: {error}") from None

    result |= {"sine_sndr_db": transistors["sndr_db"], "sine_sfdr_db": transistors["sfdr_db"],
               "sine_model_sndr_db": model["sndr_db"], "sine_model_sfdr_db": model["sfdr_db"],
               "sine_difference_db": abs(model["sndr_db"] - transistors["sndr_db"])}
    return result | shown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["parameters", "model", "agreement", "comp_noise"])
    args = parser.parse_args(argv)
    try:
        settings = corner()
        folder = Path(settings["SIGNOFF_DIR"])
        if args.bench == "parameters":
            result = block_parameters(settings, folder)[1]
        else:
            result = {"model": model_bench, "agreement": agreement_bench,
                      "comp_noise": noise_bench}[args.bench](settings, folder)
    except (BenchError, fibsar_model.ParameterError, measure.MeasureError) as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_seconds"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
