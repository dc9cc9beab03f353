#!/usr/bin/env python3
"""Figures of the converter and sampler benches, from the waveforms that their decks write with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

FULL_SCALE_CODES = 256
CODE_LIMIT_LSB = 2.0
DATA_BITS = [f"v(q{bit})" for bit in range(7, -1, -1)]

# sampled halves and the ladder weights of their nodes (144, 89, 21 and 2)
PLATE_WEIGHTS = {7: 144, 6: 144, 5: 89, 4: 89, 3: 21, 2: 21, 1: 2, 0: 2}
TRACK_INSTANTS = 32
TRACK_LEAD = 1e-9
SINE_CONVERSIONS = 64
SINE_CYCLES = 31


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: no rising time column")
    return columns


def need(columns, *names):
    if missing := [name for name in names if name not in columns]:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    return [columns[name] for name in names]


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def supply_current(columns):
    """Current drawn from vdd and vref together."""
    time, supply, reference = source_currents(columns)
    return time, [first + second for first, second in zip(supply, reference)]


def ideal_code(difference, lsb):
    return min(FULL_SCALE_CODES - 1, max(0, math.floor(difference / lsb + 0.5) + FULL_SCALE_CODES // 2))


def conversions(columns, vdd, lsb):
    """(sampling instant, ideal code, code, valid edge) of every conversion, in order.

    The input is read at the source when rst opens, and the code from the data bits in the middle of the
    cycle that valid marks."""
    time, rst, valid, plus, minus = need(columns, "time", "v(rst)", "v(valid)", "v(vinp_source)", "v(vinn_source)")
    bits = need(columns, *DATA_BITS)
    samples = crossings(time, rst, vdd / 2, rising=False)
    edges = crossings(time, valid, vdd / 2, rising=True)
    found = []
    for sample in samples:
        later = [edge for edge in edges if edge > sample]
        if not later:
            break
        edge = later[0]
        reading = edge + 30e-9
        code = sum(1 << (7 - index) for index, bit in enumerate(bits) if value_at(time, bit, reading) > vdd / 2)
        difference = value_at(time, plus, sample) - value_at(time, minus, sample)
        found.append((sample, ideal_code(difference, lsb), code, edge))
    if not found:
        raise MeasureError("no conversion completed")
    return found


def levels(columns, vdd, vref, expected=8):
    lsb = 2 * vref / FULL_SCALE_CODES
    done = conversions(columns, vdd, lsb)
    if len(done) != expected:
        raise MeasureError(f"{len(done)} conversions completed, not {expected}")
    figures = {f"code{index}": code for index, (_, _, code, _) in enumerate(done)}
    figures |= {f"ideal{index}": ideal for index, (_, ideal, _, _) in enumerate(done)}
    figures["code_error_lsb"] = max(abs(code - ideal) for _, ideal, code, _ in done)
    # averaged from the first to the last valid edge, by source, with the analog power at their own levels
    time, supply, reference = source_currents(columns)
    figures["vdd_current_ua"] = average(time, supply, done[0][3], done[-1][3]) * 1e6
    figures["vref_current_ua"] = average(time, reference, done[0][3], done[-1][3]) * 1e6
    figures["supply_current_ua"] = figures["vdd_current_ua"] + figures["vref_current_ua"]
    figures["analog_power_uw"] = vdd * figures["vdd_current_ua"] + vref * figures["vref_current_ua"]
    return figures


def wake(columns, vdd, vref, expected=2):
    lsb = 2 * vref / FULL_SCALE_CODES
    released = release(columns, vdd)
    done = [one for one in conversions(columns, vdd, lsb) if one[0] > released]
    if len(done) != expected:
        raise MeasureError(f"{len(done)} conversions completed after release, not {expected}")
    good = [edge for _, ideal, code, edge in done if abs(code - ideal) <= CODE_LIMIT_LSB]
    figures = {"code_error_lsb": abs(done[0][2] - done[0][1]), "first_code": done[0][2], "ideal_code": done[0][1]}
    # with no good code the figure is left unprinted, so the row reads as missed rather than met
    if good:
        figures["first_code_ns"] = (good[0] - released) * 1e9
    return figures


# vcm and the two ends of its divider, as the levels and wake decks save them
VCM = "v(xcore.vcm)"
DIVIDER_ENDS = ("v(xcore.xcm_main_top)", "v(xcore.xcm_main_bottom)")


def vcm_error(columns, vdd, after=None, lead=TRACK_LEAD):
    """Worst distance of vcm from its settled level at the sampling instants.

    The settled level is the midpoint of the divider's two ends at the same moment, which is where its
    equal upper and lower legs hold vcm with no load. Each instant is where rst falls through vdd/2,
    only those later than after if given, and both are read lead seconds earlier, before the reset
    switches start to dump their charge into vcm."""
    time, reset, common, top, bottom = need(columns, "time", "v(rst)", VCM, *DIVIDER_ENDS)
    instants = [instant for instant in crossings(time, reset, vdd / 2, rising=False)
                if after is None or instant > after]
    if not instants:
        raise MeasureError("no sampling instant to read vcm at")
    errors, settled = [], []
    for instant in instants:
        reading = instant - lead
        level = (value_at(time, top, reading) + value_at(time, bottom, reading)) / 2
        errors.append(value_at(time, common, reading) - level)
        settled.append(level)
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {"vcm_error_mv": abs(errors[worst]) * 1e3, "vcm_error_signed_mv": errors[worst] * 1e3,
            "vcm_settled_v": settled[worst], "vcm_instants": len(errors)}


def release(columns, vdd):
    time, power = need(columns, "time", "v(pd)")
    found = crossings(time, power, vdd / 2, rising=False)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} power-down releases, not one")
    return found[0]


def sleep(columns, window=1e-6):
    time, current = supply_current(columns)
    return {"pd_current_ua": average(time, current, time[-1] - window, time[-1]) * 1e6}


def held(columns, side, when):
    """Input as the sampled halves of one side hold it, weighted as the ladder weighs them."""
    time = columns["time"]
    plates = need(columns, *[f"v(bp{side}{index})" for index in PLATE_WEIGHTS])
    total = sum(PLATE_WEIGHTS.values())
    return sum(weight * value_at(time, plate, when) for weight, plate in zip(PLATE_WEIGHTS.values(), plates)) / total


def sampler_track(columns, vdd, vref, expected=TRACK_INSTANTS, lead=TRACK_LEAD):
    """Worst differential error of the sampled halves against the sampler's pins, in LSB.

    Each instant is where rst falls through vdd/2, and the plates and pins are read lead seconds
    earlier, before that edge starts to kick the ladder nodes."""
    lsb = 2 * vref / FULL_SCALE_CODES
    time, reset, plus, minus = need(columns, "time", "v(rst)", "v(vinp)", "v(vinn)")
    instants = crossings(time, reset, vdd / 2, rising=False)
    if len(instants) != expected:
        raise MeasureError(f"{len(instants)} sampling instants, not {expected}")
    errors, inputs, slopes = [], [], []
    for instant in instants:
        reading = instant - lead
        if value_at(time, reset, reading) < 0.95 * vdd:
            raise MeasureError(f"rst is already falling {lead * 1e9:.3g} ns before the instant at {instant:.6g} s")
        difference = value_at(time, plus, reading) - value_at(time, minus, reading)
        earlier = value_at(time, plus, reading - 10e-9) - value_at(time, minus, reading - 10e-9)
        errors.append((held(columns, "p", reading) - held(columns, "n", reading) - difference) / lsb)
        inputs.append(difference)
        slopes.append(difference - earlier)
    if max(inputs) < 0.9 * vref or min(inputs) > -0.9 * vref:
        raise MeasureError("the sampled input does not reach both ends of the range")
    middle = [slope for value, slope in zip(inputs, slopes) if abs(value) < 0.5 * vref]
    if sum(slope > 0 for slope in middle) < 2 or sum(slope < 0 for slope in middle) < 2:
        raise MeasureError("the instants do not cover both slopes of the input")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {"tracking_error_lsb": abs(errors[worst]), "worst_input_v": inputs[worst], "instants": len(errors)}


def codes(columns, vdd):
    """Codes in conversion order, read from the data bits 30 ns after each rising edge of valid."""
    time, valid = need(columns, "time", "v(valid)")
    bits = need(columns, *DATA_BITS)
    found = []
    for edge in crossings(time, valid, vdd / 2, rising=True):
        reading = edge + 30e-9
        if reading > time[-1]:
            break
        found.append(sum(1 << (7 - index) for index, bit in enumerate(bits) if value_at(time, bit, reading) > vdd / 2))
    return found


def spectrum(samples, frequency):
    """Squared magnitude of the discrete-time Fourier transform at frequency, in bins."""
    count = len(samples)
    real = sum(value * math.cos(2 * math.pi * frequency * index / count) for index, value in enumerate(samples))
    imaginary = sum(value * math.sin(2 * math.pi * frequency * index / count) for index, value in enumerate(samples))
    return real * real + imaginary * imaginary


def fitted(samples, frequency):
    """Energy of samples explained by a least-squares fit of a sine at frequency (in bins) and a constant.

    A fit, rather than the peak of the spectrum, because near nyquist the tone's image lies two bins
    away and pulls the peak."""
    count = len(samples)
    basis = [[math.cos(2 * math.pi * frequency * index / count) for index in range(count)],
             [math.sin(2 * math.pi * frequency * index / count) for index in range(count)],
             [1.0] * count]
    matrix = [[sum(a * b for a, b in zip(row, column)) for column in basis] + [sum(a * b for a, b in zip(row, samples))]
              for row in basis]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if abs(matrix[pivot][pivot]) < 1e-12:
            return 0.0
        for row in range(3):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    solution = [matrix[row][3] / matrix[row][row] for row in range(3)]
    return sum(weight * sum(a * b for a, b in zip(column, samples)) for weight, column in zip(solution, basis))


def sine(found, expected=SINE_CONVERSIONS, cycles=SINE_CYCLES):
    """SNDR, SFDR and amplitude of a coherent tone of cycles periods in expected codes.

    The record is used unwindowed, so the tone must sit exactly on its bin. A sine is fitted at
    frequencies up to half a bin either side, and a best fit off the bin by more than 0.05 bin
    means the record is not coherent."""
    if len(found) != expected:
        raise MeasureError(f"{len(found)} codes, not {expected}")
    if not 0 < cycles < expected / 2 or math.gcd(cycles, expected) != 1:
        raise MeasureError(f"{cycles} periods in {expected} codes is not a coherent record")
    mean = sum(found) / expected
    samples = [code - mean for code in found]
    power = [spectrum(samples, index) for index in range(expected // 2 + 1)]
    if power[cycles] == 0 or max(range(1, len(power)), key=power.__getitem__) != cycles:
        raise MeasureError(f"the largest tone is not in bin {cycles}")
    peak = max((cycles + step / 100 for step in range(-50, 51)), key=lambda frequency: fitted(samples, frequency))
    if abs(peak - cycles) > 0.05:
        raise MeasureError(f"the tone fits best {peak - cycles:+.2f} bins off bin {cycles}, so the record is not coherent")

    # one-sided: every bin but dc and nyquist stands for two
    weights = [0] + [2] * (expected // 2 - 1) + [1]
    signal = weights[cycles] * power[cycles]
    rest = sum(weight * value for index, (weight, value) in enumerate(zip(weights, power)) if index != cycles)
    spur = max(weight * value for index, (weight, value) in enumerate(zip(weights, power)) if index not in (0, cycles))
    amplitude = 2 * math.sqrt(power[cycles]) / expected
    figures = {"amplitude_dbfs": 20 * math.log10(amplitude / (FULL_SCALE_CODES / 2)), "conversions": expected}
    if rest == 0:
        raise MeasureError("the record holds no noise or distortion, so SNDR is undefined")
    figures["sndr_db"] = 10 * math.log10(signal / rest)
    figures["sfdr_db"] = 10 * math.log10(signal / spur)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["levels", "wake", "sleep", "sampler_track", "sine", *INTERFACE_BENCHES, *IDLE_BENCHES])
    parser.add_argument("--file", help="the wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(args.file) if args.file else Path(folder) / f"{args.bench}.dat"
    try:
        if not (math.isfinite(args.vdd) and math.isfinite(args.vref)):
            raise MeasureError("vdd and vref must be given (SIGNOFF_VDD and SIGNOFF_VREF, or --vdd and --vref)")
        columns = read_table(path)
        figures = {"levels": lambda: levels(columns, args.vdd, args.vref) | vcm_error(columns, args.vdd),
                   "wake": lambda: wake(columns, args.vdd, args.vref)
                   | vcm_error(columns, args.vdd, after=release(columns, args.vdd)),
                   "sleep": lambda: sleep(columns),
                   "sampler_track": lambda: sampler_track(columns, args.vdd, args.vref),
                   "sine": lambda: sine(codes(columns, args.vdd)),
                   **{name: (lambda run=run: run(columns, args.vdd, args.vref))
                      for name, run in (INTERFACE_BENCHES | IDLE_BENCHES).items()}}[args.bench]()
    except MeasureError as error:
        print(f"measure {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# input common mode and reference

COMMON_MODE_CONVERSIONS = 12
REFERENCE_CONVERSIONS = 6


def common_mode(columns, vdd, vref, expected=COMMON_MODE_CONVERSIONS):
    """Worst code error at each end of the input common-mode range.

    The deck converts the same levels at a low and then at a high common mode, and each conversion
    is put at its end by the common mode of the sources at its sampling instant."""
    lsb = 2 * vref / FULL_SCALE_CODES
    done = conversions(columns, vdd, lsb)
    if len(done) != expected:
        raise MeasureError(f"{len(done)} conversions completed, not {expected}")
    time, plus, minus = need(columns, "time", "v(vinp_source)", "v(vinn_source)")
    modes = [(value_at(time, plus, sample) + value_at(time, minus, sample)) / 2 for sample, _, _, _ in done]
    if max(modes) - min(modes) < 0.05:
        raise MeasureError("the conversions do not span two common modes at least 50 mV apart")
    middle = (max(modes) + min(modes)) / 2
    figures = {}
    for end, chosen in (("low", lambda mode: mode < middle), ("high", lambda mode: mode > middle)):
        group = [(mode, one) for mode, one in zip(modes, done) if chosen(mode)]
        if len(group) != expected // 2:
            raise MeasureError(f"{len(group)} conversions at the {end} common mode, not {expected // 2}")
        spread = max(mode for mode, _ in group) - min(mode for mode, _ in group)
        if spread > 1e-3:
            raise MeasureError(f"the {end} common mode moves by {spread * 1e3:.3g} mV between conversions")
        figures[f"{end}_cm_v"] = sum(mode for mode, _ in group) / len(group)
        figures[f"{end}_error_lsb"] = max(abs(code - ideal) for _, (_, ideal, code, _) in group)
    figures["code_error_lsb"] = max(figures["low_error_lsb"], figures["high_error_lsb"])
    return figures


def reference(columns, vdd, vref, expected=REFERENCE_CONVERSIONS):
    """Code error with vref fed through a source resistance, and the charge that vref delivers.

    The charge is taken between the first and the last valid edge, over whole conversion periods,
    and the source resistance is read back from the drop across it."""
    lsb = 2 * vref / FULL_SCALE_CODES
    done = conversions(columns, vdd, lsb)
    if len(done) != expected:
        raise MeasureError(f"{len(done)} conversions completed, not {expected}")
    time, current, source, pin = need(columns, "time", "i(vreference)", "v(vref_source)", "v(vref)")
    start, stop = done[0][3], done[-1][3]
    delivered = average(time, [-value for value in current], start, stop)
    if delivered <= 0:
        raise MeasureError(f"vref takes {delivered * 1e6:.3g} uA from its source, so no charge is delivered")
    drop = average(time, [outside - inside for outside, inside in zip(source, pin)], start, stop)
    lowest = min(value for moment, value in zip(time, pin) if start <= moment <= stop)
    return {"code_error_lsb": max(abs(code - ideal) for _, ideal, code, _ in done),
            "charge_pc": delivered * (stop - start) / (expected - 1) * 1e12,
            "current_ua": delivered * 1e6,
            "source_ohms": drop / delivered,
            "dip_mv": (vref - lowest) * 1e3}


INTERFACE_BENCHES = {"common_mode": common_mode, "reference": reference}


# idle sleep

CONVERSION_CYCLES = 16
RATES = {"1msps": 1e6, "100ksps": 1e5, "10ksps": 1e4}
DOZE_WINDOW = 150e-9
DOZE_GUARD = 5e-9


def source_currents(columns):
    """Currents drawn from vdd and from vref, each positive when drawn; ngspice gives a source's delivered
    current as negative."""
    time, supply, reference = need(columns, "time", "i(vsupply)", "i(vreference)")
    return time, [-value for value in supply], [-value for value in reference]


def average_current(charge, doze_current, rate, conversion_time):
    """Average current at a sample rate: the charge of each conversion, and the doze current between."""
    if not 0 < rate * conversion_time <= 1 + 1e-6:
        raise MeasureError(f"{rate:.4g} S/s does not fit conversions of {conversion_time:.4g} s")
    return rate * charge + max(0.0, 1 - rate * conversion_time) * doze_current


def clock_period(time, clock, vdd):
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError("too few clock edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1), edges


def idle(columns, vdd, vref):
    """First conversion after a doze, from the rising edge of start.

    The doze current is averaged over the last DOZE_WINDOW before that edge, where doze must be high,
    and the conversion's charge is taken over its own 16 cycles from the clock edge that reads start."""
    lsb = 2 * vref / FULL_SCALE_CODES
    time, start, clock, doze = need(columns, "time", "v(start)", "v(clk)", "v(doze)")
    starts = crossings(time, start, vdd / 2, rising=True)
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} start edges, not one")
    begin = starts[0]
    window = (begin - DOZE_WINDOW, begin - DOZE_GUARD)
    if window[0] < time[0]:
        raise MeasureError("start comes before a whole doze window")
    if any(value < vdd / 2 for moment, value in zip(time, doze) if window[0] <= moment <= begin):
        raise MeasureError("the core is not dozing before the start")

    period, edges = clock_period(time, clock, vdd)
    go = next((edge for edge in edges if edge > begin), None)
    conversion_time = CONVERSION_CYCLES * period
    if go is None or go + conversion_time > time[-1]:
        raise MeasureError("the run ends before the conversion's last cycle")
    done = [one for one in conversions(columns, vdd, lsb) if one[0] > begin]
    if not done:
        raise MeasureError("no conversion completed after the start")
    _, ideal, code, edge = done[0]

    figures = {"code_error_lsb": abs(code - ideal), "first_code": code, "ideal_code": ideal}
    # with a wrong code the time is left unprinted, so the row reads as missed rather than met
    if abs(code - ideal) <= CODE_LIMIT_LSB:
        figures["first_code_ns"] = (edge - begin) * 1e9

    time, supply, reference = source_currents(columns)
    doze_supply, doze_reference = (average(time, values, *window) for values in (supply, reference))
    charge_supply, charge_reference = (average(time, values, go, go + conversion_time) * conversion_time
                                       for values in (supply, reference))
    figures["doze_current_ua"] = (doze_supply + doze_reference) * 1e6
    figures["doze_vdd_ua"] = doze_supply * 1e6
    figures["doze_vref_ua"] = doze_reference * 1e6
    figures["charge_vdd_pc"] = charge_supply * 1e12
    figures["charge_vref_pc"] = charge_reference * 1e12
    figures["energy_pj"] = (vdd * charge_supply + vref * charge_reference) * 1e12
    for name, rate in RATES.items():
        figures[f"current_{name}_ua"] = sum(average_current(charge, current, rate, conversion_time)
                                            for charge, current in ((charge_supply, doze_supply),
                                                                    (charge_reference, doze_reference))) * 1e6
    return figures


def idle_record(columns, vdd, vref):
    """Conversions at a low rate, each waking the core from doze.

    The rate is that of the last two start edges, and the average current is taken over the period
    between them. The drift of vcm runs from the doze edge that ends the second-last conversion to the
    last start edge."""
    lsb = 2 * vref / FULL_SCALE_CODES
    time, start, clock, doze, common = need(columns, "time", "v(start)", "v(clk)", "v(doze)", "v(xcore.vcm)")
    starts = crossings(time, start, vdd / 2, rising=True)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} start edges, not two or more")
    done = [next((one for one in conversions(columns, vdd, lsb) if one[0] > begin), None) for begin in starts]
    if None in done or len({one[0] for one in done}) != len(done):
        raise MeasureError("a start gave no conversion of its own")
    errors = [abs(code - ideal) for _, ideal, code, _ in done]
    figures = {"conversions": len(done), "code_error_lsb": max(errors), "last_code_error_lsb": errors[-1]}
    if errors[-1] <= CODE_LIMIT_LSB:
        figures["last_code_ns"] = (done[-1][3] - starts[-1]) * 1e9

    period, edges = clock_period(time, clock, vdd)
    earlier, last = starts[-2], starts[-1]
    entering = [edge for edge in crossings(time, doze, vdd / 2, rising=True) if earlier < edge < last]
    if len(entering) != 1:
        raise MeasureError(f"{len(entering)} doze entries between the last two starts, not one")
    figures["rate_sps"] = 1 / (last - earlier)
    figures["idle_us"] = (last - entering[0]) * 1e6
    figures["vcm_drift_mv"] = (value_at(time, common, last) - value_at(time, common, entering[0])) * 1e3

    time, supply, reference = source_currents(columns)
    figures["average_current_ua"] = sum(average(time, values, earlier, last) for values in (supply, reference)) * 1e6
    window = (max(entering[0], last - 1e-6), last - DOZE_GUARD)
    figures["doze_current_ua"] = sum(average(time, values, *window) for values in (supply, reference)) * 1e6
    go = next(edge for edge in edges if edge > earlier)
    conversion_time = CONVERSION_CYCLES * period
    figures["energy_pj"] = sum(voltage * average(time, values, go, go + conversion_time) * conversion_time
                               for voltage, values in ((vdd, supply), (vref, reference))) * 1e12
    return figures


IDLE_BENCHES = {"idle": idle, "idle_100k": idle_record, "idle_10k": idle_record}


if __name__ == "__main__":
    sys.exit(main())
