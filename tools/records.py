#!/usr/bin/env python3
"""Records made outside CI: block benches at the crossings of the specification's ranges
(doc/crossings.md) and fixed-seed mismatch samples at the typical corner (doc/mismatch.md)."""

import argparse
import hashlib
import math
import re
import statistics
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fibsar.toml"
CROSSINGS_CONFIG = "tools/crossings.toml"
SAMPLER = "circuits/sampler.sp"
CORES = 2

CROSSINGS = {
    "ss_hot": "ss, 1.62 V, 85 C, high R and C",
    "ff_hot_low_supply": "ff, 1.62 V, 85 C, low R and C",
    "ff_cold": "ff, 1.98 V, -40 C, low R and C",
    "sf_cold": "sf, 1.62 V, -40 C, typical R and C",
    "fs_cold": "fs, 1.62 V, -40 C, typical R and C",
    "ss_cold_low_rc": "ss, 1.62 V, -40 C, low R and C",
    "ff_hot_high_rc": "ff, 1.98 V, 85 C, high R and C",
}
CROSSING_BENCHES = ["comp_delay", "comp_noise", "cm_settle", "dac_weights", "sleep", "sampler_track", "wake"]

SAMPLES = 30
OFFSET_SIGMA_BUDGET_MV = 0.8
LEVELS_FIGURES = [f"code{index}" for index in range(8)] + ["code_error_lsb", "supply_current_ua"]
OFFSET_FIGURES = ["offset_signed_mv", "offset_mv", "flip_time"]

ROW = re.compile(r"row (?P<name>\S+), (?P<status>[^:]+): (?P<detail>.*)")
MEASURED = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")
NETLISTS = re.compile(r"(?m)^Not a sign-off\. (.*?); runs in ")


class RecordError(Exception):
    pass


def parse_rows(text):
    """The 'row' lines that signoff sim prints, as dicts of name, status, value, unit, limit and where.

    A row that was not measured keeps value None and its reason in detail."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line.strip())
        if not match:
            raise RecordError(f"unreadable row line: {line.strip()}")
        row = dict(match.groupdict(), value=None, unit="", limit="", where="")
        measured = MEASURED.match(row["detail"])
        if measured:
            try:
                row["value"] = float(measured["value"])
            except ValueError:
                raise RecordError(f"row {row['name']}: '{measured['value']}' is not a number") from None
            row.update(unit=measured["unit"] or "", limit=measured["limit"], where=measured["where"].strip())
        rows.append(row)
    if not rows:
        raise RecordError("signoff printed no row")
    return rows


def figures(text, names):
    """The named figures that a run printed as 'name = number'; the last one printed counts."""
    found = {}
    for name, word in FIGURE.findall(text):
        if name not in names:
            continue
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{name} = {word} is not finite")
        found[name] = value
    if missing := [name for name in names if name not in found]:
        raise RecordError(f"not printed: {', '.join(missing)}")
    return found


def offset_statistics(offsets):
    """Mean, sample sigma and worst magnitude of signed offsets."""
    if len(offsets) < 2:
        raise RecordError(f"{len(offsets)} offsets, at least 2 are needed")
    return statistics.mean(offsets), statistics.stdev(offsets), max(offsets, key=abs)


def netlists(text):
    """signoff's own note of the blocks that ran as schematics."""
    found = NETLISTS.findall(text)
    return found[-1] if found else "no note printed"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.rstrip("\n")


def provenance():
    """Commit, tree state and the sampler netlist that a record ran on."""
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    tree = "clean" if not changed else f"not clean ({len(changed)} paths differ from the commit)"
    sampler = ROOT / SAMPLER
    modified = datetime.fromtimestamp(sampler.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    digest = hashlib.sha256(sampler.read_bytes()).hexdigest()[:12]
    state = "with uncommitted changes" if SAMPLER in changed else "as committed"
    return git("rev-parse", "--short", "HEAD").strip(), tree, f"{SAMPLER} {state}, modified {modified}, sha256 {digest}"


def simulate(config, benches, out, *options):
    command = ["signoff", "sim", config, *benches, *options, "-j", str(CORES), "--out", out]
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, end="", flush=True)
    return " ".join(command), result.returncode, output


def table(header, lines):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header)] + \
        [f"| {' | '.join(str(cell) for cell in line)} |" for line in lines]


def shown(row):
    return "" if row["value"] is None else f"{row['value']:.6g} {row['unit']}".strip()


def crossings(document):
    with open(ROOT / CONFIG, "rb") as handle:
        listed = {bench["name"] for bench in tomllib.load(handle).get("bench", [])}
    benches = [bench for bench in CROSSING_BENCHES if bench in listed]
    absent = [bench for bench in CROSSING_BENCHES if bench not in listed]
    commit, tree, sampler = provenance()

    results, failures, commands = [], [], []
    for corner, conditions in CROSSINGS.items():
        command, code, output = simulate(CROSSINGS_CONFIG, benches, f"build/crossings/{corner}", "--corner", corner)
        commands.append((corner, conditions, netlists(output), f"`{command}`"))
        try:
            rows = parse_rows(output)
        except RecordError as error:
            failures.append(f"{corner}: {error} (signoff exited with {code})")
            continue
        missed = [row for row in rows if not row["status"].startswith("met")]
        results += [(corner, row["name"], shown(row), row["limit"], row["status"]) for row in rows]
        failures += [f"{corner}: row {row['name']} {row['status']}: {row['detail']}" for row in missed]
        if code != 0 and not missed:
            failures.append(f"{corner}: signoff exited with {code} with every row met")
    failures += [f"{bench}: not run, because {CONFIG} has no such bench" for bench in absent]

    text = ["# Crossings record", "",
            "This file is generated by `make crossings` (tools/records.py) and is rewritten on every run.", "",
            "The shortest bench of each block, the comparator noise bench, the sampler tracking bench and the "
            "wake bench run once at each crossing of the specification's supply, temperature and process "
            "ranges, and at the two corners where the passives go against the transistors. signoff judges "
            f"every figure against its row in {CONFIG}, and the Netlists column repeats its note of the blocks "
            "that ran as schematics. A drawn block that is not named there ran as its extracted layout. "
            f"The corners are defined in {CROSSINGS_CONFIG}, which stays "
            "outside signoff/ so that CI does not run them. A row that was not met, a run that printed no row "
            "and a bench that was not run are listed under Failed cases.", "",
            "## Run", ""]
    text += table(["Item", "Value"], [("Commit", commit), ("Tree", tree), ("Sampler", sampler),
                                       ("Benches", ", ".join(benches))])
    text += ["", "## Corners", ""] + table(["Corner", "Conditions", "Netlists", "Command"], commands)
    text += ["", "## Figures", ""] + table(["Corner", "Row", "Value", "Limit", "Status"], results)
    text += ["", "## Failed cases", ""]
    text += [f"- {failure}" for failure in failures] or ["Every row was met at every crossing."]
    Path(document).write_text("\n".join(text) + "\n")
    return 1 if failures else 0


def mismatch(document, samples=SAMPLES):
    commit, tree, sampler = provenance()
    command, code, output = simulate(CONFIG, ["levels", "comp_offset"], "build/mismatch",
                                     "--corner", "tt", "--samples", str(samples))
    try:
        rows = parse_rows(output)
    except RecordError as error:
        rows, failures = [], [f"{error} (signoff exited with {code})"]
    else:
        missed = [row for row in rows if not row["status"].startswith("met")]
        failures = [f"row {row['name']} {row['status']}: {row['detail']}" for row in missed]
        if code != 0 and not missed:
            failures.append(f"signoff exited with {code} with every row met")

    spec = ROOT / "build/mismatch/spec"
    lines, offsets = [], []
    for sample in range(1, samples + 1):
        cells, notes = [], []
        for bench, log, names in (("levels", "post.log", LEVELS_FIGURES), ("comp_offset", "run.log", OFFSET_FIGURES)):
            path = spec / bench / f"tt_sample_{sample}" / log
            try:
                if not path.is_file():
                    raise RecordError(f"{path.relative_to(ROOT)} is missing")
                found = figures(path.read_text(errors="replace"), names)
            except RecordError as error:
                notes.append(f"{bench}: {error}")
                failures.append(f"sample {sample}, {bench}: {error}")
                cells += [""] * (3 if bench == "levels" else 2)
                continue
            if bench == "levels":
                cells += [" ".join(str(round(found[name])) for name in LEVELS_FIGURES[:8]),
                          f"{found['code_error_lsb']:g}", f"{found['supply_current_ua']:.2f}"]
            else:
                offsets.append(found["offset_signed_mv"])
                cells += [f"{found['offset_signed_mv']:.3f}", f"{found['flip_time'] * 1e9:.0f}"]
        lines.append([sample, *cells, "; ".join(notes)])

    text = ["# Mismatch record", "",
            "This file is generated by `make mismatch` (tools/records.py) and is rewritten on every run.", "",
            f"The levels deck and the comparator offset bench run over {samples} fixed-seed mismatch samples at "
            "the typical corner, and sample N of both benches uses seed N. signoff judges every sample against "
            "the same rows as the 5 samples of CI. The offset statistics use the signed offset of every sample "
            "that printed one.", "", "## Run", ""]
    text += table(["Item", "Value"], [("Commit", commit), ("Tree", tree), ("Sampler", sampler),
                                       ("Netlists", netlists(output)), ("Command", f"`{command}`")])
    text += ["", "## Samples", ""]
    text += table(["Sample", "Codes", "Code error (LSB)", "Supply current (uA)", "Offset (mV)", "Flip (ns)",
                   "Failure"], lines)
    text += ["", "The offset bench ramps its input from -5 mV at 100 ns and reads the offset where the output "
             "first rises. A flip within the first clock edges is therefore a start-up decision of the bench "
             "and not the offset, and it still counts in the statistics below."]
    text += ["", "## Comparator offset", ""]
    try:
        mean, sigma, worst = offset_statistics(offsets)
        text += table(["Figure", "Value"], [
            ("Samples measured", f"{len(offsets)} of {samples}"), ("Mean", f"{mean:.3f} mV"),
            ("Sigma", f"{sigma:.3f} mV"), ("Sigma budget", f"{OFFSET_SIGMA_BUDGET_MV} mV"),
            ("Worst", f"{worst:.3f} mV")])
        text += ["", f"The sigma is {'within' if sigma <= OFFSET_SIGMA_BUDGET_MV else 'over'} the budget of "
                 f"{OFFSET_SIGMA_BUDGET_MV} mV in the Budgets section of the fibsar architecture. The mean is the "
                 "part of the offset that the samples share."]
    except RecordError as error:
        failures.append(f"offset statistics: {error}")
        text += [f"No offset statistics: {error}."]
    text += ["", "## Rows", ""]
    text += table(["Row", "Worst", "Limit", "Where", "Status"],
                  [(row["name"], shown(row), row["limit"], row["where"], row["status"]) for row in rows])
    text += ["", "## Failed cases", ""]
    text += [f"- {failure}" for failure in failures] or ["Every sample ran and every row was met."]
    Path(document).write_text("\n".join(text) + "\n")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["crossings", "mismatch"])
    parser.add_argument("--document", help="the Markdown file to write (default: doc/RECORD.md)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    args = parser.parse_args(argv)
    document = args.document or ROOT / "doc" / f"{args.record}.md"
    try:
        if args.record == "crossings":
            return crossings(document)
        return mismatch(document, args.samples)
    except RecordError as error:
        print(f"records {args.record}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
