#!/usr/bin/env python3
"""The converter's eight levels at one corner, for a first run by hand.

signoff sim exits non-zero on any missed row, pending or not. This command passes when every row
that the run prints is met or stands in signoff/pending, names the pending ones, and fails on any
other miss, on a run that printed no row and on a run that failed for another reason."""

import argparse
import fnmatch
import subprocess
import sys
import tomllib
from pathlib import Path

from records import RecordError, parse_rows

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fibsar.toml"
PENDING = ROOT / "signoff" / "pending"


def pending_rows(text, configuration):
    """{row name pattern: reason} of the spec rows of configuration that text lists as pending."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration, parts[0]):
            found[parts[2]] = reason.strip()
    return found


def stretch_rows(path=ROOT / CONFIG):
    """Names of the stretch rows of a configuration and the files that it includes."""
    names, files = set(), [Path(path)]
    while files:
        try:
            settings = tomllib.loads(files.pop().read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"configuration unreadable: {error}") from None
        names |= {row["name"] for row in settings.get("spec", []) if row.get("stretch")}
        if "include" in settings:
            files.append(ROOT / settings["include"])
    return names


def judge(output, code, pending, stretch=()):
    """(exit code, lines to print) for a run's output and exit code against the pending rows.

    A stretch row gates nothing, as in signoff itself."""
    try:
        rows = parse_rows(output)
    except RecordError as error:
        return 1, [f"levels: {error}"]
    lines, failed = [], False
    for row in rows:
        if row["status"] == "met" or row["name"] in stretch:
            continue
        reasons = [reason for pattern, reason in pending.items() if fnmatch.fnmatchcase(row["name"], pattern)]
        if reasons:
            lines.append(f"pending: {row['name']} ({row['status']}: {row['detail']}): {reasons[0]}")
        else:
            lines.append(f"not pending: {row['name']} ({row['status']}: {row['detail']})")
            failed = True
    if code != 0 and not any(row["status"] != "met" and row["name"] not in stretch for row in rows):
        lines.append(f"levels: signoff sim exited with {code} with every row met")
        failed = True
    lines.append("levels: a missed row is not pending" if failed else
                 "levels: every row is met or pending")
    return int(failed), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    command = ["signoff", "sim", CONFIG, "levels", "--corner", args.corner]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"levels: {command[0]} did not start: {error}", file=sys.stderr)
        return 1
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if not PENDING.is_file():
        print(f"levels: {PENDING} is missing", file=sys.stderr)
        return 1
    try:
        stretch = stretch_rows()
    except RecordError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    code, lines = judge(done.stdout, done.returncode, pending_rows(PENDING.read_text(), Path(CONFIG).stem), stretch)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
