#!/usr/bin/env python3
"""Prints the ngspice analysis time of every bench run below a sign-off folder, command benches included."""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)")


def times(folder):
    """{(bench, point): seconds} of every bench run; a log without the line is an error.

    A deck bench has its run.log. A command bench runs its own decks beside its command.log, each
    with a log of the deck's name, and counts their sum; one that runs no deck is not listed."""
    found, missing = {}, []

    def seconds(log):
        matches = PATTERN.findall(log.read_text(errors="replace")) if log.is_file() else []
        if not matches:
            missing.append(str(log))
        return sum(float(value) for value in matches)

    for log in sorted(Path(folder).glob("**/spec/*/*/run.log")):
        unread = len(missing)
        value = seconds(log)
        if len(missing) == unread:
            found[(log.parent.parent.name, log.parent.name)] = value
    for command in sorted(Path(folder).glob("**/spec/*/*/command.log")):
        decks = sorted(command.parent.glob("*.sp"))
        if decks:
            found[(command.parent.parent.name, command.parent.name)] = sum(seconds(deck.with_suffix(".log")) for deck in decks)
    return found, missing


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_times.py FOLDER", file=sys.stderr)
        return 2
    found, missing = times(argv[1])
    if not found:
        print(f"no bench run with an analysis time below {argv[1]}", file=sys.stderr)
        return 1
    for (bench, point), seconds in sorted(found.items()):
        print(f"{bench:14s} {point:24s} {seconds:8.1f} s")
    for bench in sorted({bench for bench, _ in found}):
        print(f"{bench:14s} {'longest':24s} {max(value for (name, _), value in found.items() if name == bench):8.1f} s")
    for log in missing:
        print(f"no analysis time in {log}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
