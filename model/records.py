#!/usr/bin/env python3
"""Long records of the behavioural model (doc/model_records.md), with parameters from the model bench."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fibsar_model  # noqa: E402
import parameters  # noqa: E402

CONFIG = "signoff/fibsar.toml"
OUT = "build/records"
DOCUMENT = ROOT / "doc" / "model_records.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
VREF = 1.2
CORES = 2

RAMP_POINTS = 1 << 20
CYCLES = (31, 251, 503, 1007, 1511, 1983)
AMPLITUDES = (-0.4, -1.0, -3.0, -6.0, -10.0, -20.0, -40.0)
SAMPLES = 300
YIELD_CONVERSIONS = 1024
YIELD_CYCLES = 495
SNDR_LIMIT_DB = 44.0
CODE_LIMIT_LSB = 2
DESCRIPTION = [
    "The model (model/fibsar_model.py) converts each input as the converter does, with the error sources that the "
    "block runs measure. The sampled value is the input less the sampler's lag times the input slope, plus the kT/C "
    "noise of both summing nodes referred to the input. Twelve comparisons follow. Each sees the residue less the "
    "comparator offset, plus a fresh comparator noise draw and the part of the last move that has not settled. Each "
    "of the first eleven decisions moves the residue by its extracted weight, and d(k) is 1 for a positive residue. "
    "The correction adder sums the Fibonacci weights of the decisions that are 1, subtracts 60 and clips the result "
    "to 0 and 255. With ideal parameters every code equals round(Vdiff / LSB) + 128, clipped.",
    "",
    "| Parameter | Run (model/parameters.py) | Meaning |",
    "|---|---|---|",
    "| weights, gain | ladder_extracted deck | the eleven DAC moves in u against the input gain, and the summing-node "
    "swing over the input swing |",
    "| offset_mv | comp_offset deck | comparator offset at its own input, referred to the input through the gain; "
    "a corner run has no mismatch, so this is the systematic offset |",
    "| noise_mv | comp_noise deck | comparator noise at its own input, the estimate from .noise |",
    "| ktc_noise_mv | step_settling deck | 2kT/C of the capacitance that topp presents with every ladder node "
    "floating, referred to the input |",
    "| tracking | sampler_track deck | lag t0 + t2 x^2 + t4 x^4 (x = input over vref), fitted to the error at the "
    "32 sampling instants |",
    "| settling | step_settling deck | fraction of the 144 move still missing half a cycle after its source edge |",
]
OFFSET = re.compile(r"(?m)^\s*offset_signed_mv\s*=\s*(\S+)\s*$")


def simulate(*arguments):
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(CORES)]
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return " ".join(command), result.returncode, result.stdout + result.stderr


def corner_parameters(corner):
    """The parameter set that the model bench found at one corner, or the reason that it found none."""
    out = f"{OUT}/model_{corner}"
    command, code, output = simulate("model", "--corner", corner, "--out", out)
    log = ROOT / out / "spec" / "model" / corner / "command.log"
    if code != 0 or not log.is_file():
        return command, None, f"the model bench failed (exit {code}): {output.strip().splitlines()[-1:]}"
    text = log.read_text(errors="replace")
    try:
        found = parameters.figures(text, [*parameters.WEIGHT_NAMES, "gain", "offset_mv", "noise_mv", "ktc_noise_mv",
                                          "settling_fraction", "tracking_t0_ps", "tracking_t2_ps",
                                          "tracking_t4_ps", "sndr_db", "cpu_seconds"], str(log))
        return command, (parameters.from_figures(found, VREF), found), None
    except (parameters.BenchError, fibsar_model.ParameterError) as error:
        return command, None, str(error)


def offsets():
    """Signed comparator offsets of the fixed-seed mismatch samples at tt, and the samples that gave none."""
    out = f"{OUT}/offset"
    command, _, _ = simulate("comp_offset", "--corner", "tt", "--samples", str(SAMPLES), "--out", out)
    found, failed = [], []
    for sample in range(1, SAMPLES + 1):
        log = ROOT / out / "spec" / "comp_offset" / f"tt_sample_{sample}" / "run.log"
        values = OFFSET.findall(log.read_text(errors="replace")) if log.is_file() else []
        try:
            value = float(values[-1])
        except (IndexError, ValueError):
            failed.append(sample)
            continue
        found.append(value) if math.isfinite(value) else failed.append(sample)
    return command, found, failed


def linearity(model_parameters, seed=1):
    """Worst DNL and INL (LSB) and missing codes from the code histogram of a uniform ramp.

    The ramp runs 2 LSB past both ends, and the end codes are left out of the histogram."""
    lsb = 2 * VREF / fibsar_model.CODES
    ramp = np.linspace(-130 * lsb, 130 * lsb, RAMP_POINTS)
    codes = fibsar_model.convert(model_parameters, ramp, seed=seed)
    counts = np.bincount(codes, minlength=fibsar_model.CODES)[1:-1]
    width = counts / counts.mean()
    dnl = width - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), int(np.sum(counts == 0))


def level_error(model_parameters, seed):
    lsb = 2 * VREF / fibsar_model.CODES
    levels = np.array(parameters.level_inputs()) * lsb
    codes = fibsar_model.convert(model_parameters, levels, seed=seed)
    return int(np.max(np.abs(codes - fibsar_model.ideal_codes(levels, VREF))))


def yield_record(typical, offsets_mv):
    """Pass count of the model at tt with each sample's comparator offset in place of the corner's."""
    results = []
    for sample, offset in enumerate(offsets_mv, start=1):
        changed = fibsar_model.Parameters(**(vars(typical) | {"offset_mv": offset}))
        found = fibsar_model.sndr(changed, YIELD_CONVERSIONS, YIELD_CYCLES, seed=sample)["sndr_db"]
        error = level_error(changed, sample)
        results.append((sample, offset, found, error, found >= SNDR_LIMIT_DB and error <= CODE_LIMIT_LSB))
    return results


def table(header, rows):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header)] + \
        [f"| {' | '.join(str(cell) for cell in row)} |" for row in rows]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    state = "clean" if not changed.stdout.strip() else "with uncommitted changes"
    return f"{result.stdout.strip() or 'unknown'} ({state})"


def main():
    commands, failures, found = [], [], {}
    for corner in CORNERS:
        command, result, failure = corner_parameters(corner)
        commands.append(command)
        if failure:
            failures.append(f"model bench at {corner}: {failure}")
        else:
            found[corner] = result
    offset_command, offsets_mv, offset_failures = offsets()
    commands.append(offset_command)
    failures += [f"comp_offset sample {sample} printed no offset" for sample in offset_failures]

    lines = ["# Model records", "", *DESCRIPTION, "", "## Run", "",
             "This file is written by `make records` (model/records.py) and is rewritten on every run. Every figure "
             "below comes from the behavioural model, with parameters from the block runs of the model bench at "
             "each corner, with all four analog blocks extracted. The offset statistics of the yield come from "
             "the comp_offset runs of the extracted comparator.", ""]
    lines += table(["Item", "Value"], [("Commit", commit())] + [("Command", f"`{command}`") for command in commands])

    lines += ["", "## Parameters", "",
              "The comparator offset at a corner is the systematic one, because a corner run has no mismatch.", ""]
    names = [*parameters.WEIGHT_NAMES, "gain", "offset_mv", "noise_mv", "ktc_noise_mv", "settling_fraction",
             "tracking_t0_ps", "tracking_t2_ps", "tracking_t4_ps", "sndr_db", "cpu_seconds"]
    lines += table(["Figure", *found], [(name, *(f"{found[corner][1][name]:.6g}" for corner in found))
                                        for name in names])

    lines += ["", "## Linearity", "",
              f"Code histogram of a uniform ramp of {RAMP_POINTS} conversions from -130 to +130 LSB, with the end "
              "codes left out. INL is read at the transitions, against the line through the first and last.", ""]
    lines += table(["Corner", "DNL (LSB)", "INL (LSB)", "Missing codes"],
                   [(corner, *(f"{value:.3f}" if isinstance(value, float) else value
                               for value in linearity(found[corner][0]))) for corner in found])

    lines += ["", "## SNDR against input frequency", "",
              f"{fibsar_model.CONVERSIONS} conversions at {fibsar_model.AMPLITUDE_DBFS} dBFS and 1 MS/s.", ""]
    rows = []
    for cycles in CYCLES:
        frequency = cycles * fibsar_model.SAMPLE_RATE / fibsar_model.CONVERSIONS / 1e3
        rows.append((f"{frequency:.1f}", *(f"{fibsar_model.sndr(found[corner][0], cycles=cycles)['sndr_db']:.2f}"
                                           for corner in found)))
    lines += table(["Input (kHz)", *(f"{corner} (dB)" for corner in found)], rows)

    lines += ["", "## SNDR against amplitude", "",
              f"{fibsar_model.CONVERSIONS} conversions of a {fibsar_model.CYCLES * 1e3 / fibsar_model.CONVERSIONS:.1f} "
              "kHz tone.", ""]
    rows = [(f"{amplitude:g}", *(f"{fibsar_model.sndr(found[corner][0], amplitude_dbfs=amplitude)['sndr_db']:.2f}"
                                 for corner in found)) for amplitude in AMPLITUDES]
    lines += table(["Amplitude (dBFS)", *(f"{corner} (dB)" for corner in found)], rows)

    lines += ["", "## Mismatch yield", ""]
    if "tt" in found and offsets_mv:
        results = yield_record(found["tt"][0], offsets_mv)
        passed = sum(result[4] for result in results)
        sndr_values = [result[2] for result in results]
        lines += [f"The comparator offset of each of the {SAMPLES} fixed-seed mismatch samples of comp_offset at tt "
                  "replaces the corner's offset in the tt parameter set, and the model's noise draws use the sample's "
                  f"number as seed. A sample passes with an SNDR of at least {SNDR_LIMIT_DB:g} dB "
                  f"({YIELD_CONVERSIONS} conversions of a tone near Nyquist) and every code of the 8 levels within "
                  f"{CODE_LIMIT_LSB} LSB. Capacitor mismatch of the ladder is not sampled, because the ladder's "
                  "weights come from one extracted run at tt.", ""]
        lines += table(["Item", "Value"], [
            ("Samples with an offset", len(offsets_mv)),
            ("Passing", f"{passed} ({100 * passed / len(offsets_mv):.1f} %)"),
            ("Offset sigma (mV)", f"{np.std(offsets_mv, ddof=1):.3f}"),
            ("Worst offset (mV)", f"{max(offsets_mv, key=abs):.3f}"),
            ("Lowest SNDR (dB)", f"{min(sndr_values):.2f}"),
            ("Worst level error (LSB)", max(result[3] for result in results))])
        lines += ["", "Failing samples:", ""]
        failing = [result for result in results if not result[4]]
        lines += table(["Sample", "Offset (mV)", "SNDR (dB)", "Level error (LSB)"],
                       [(sample, f"{offset:.3f}", f"{value:.2f}", error) for sample, offset, value, error, _ in failing]) \
            if failing else ["None."]
    else:
        failures.append("mismatch yield not run: no tt parameters or no offsets")

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    DOCUMENT.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
