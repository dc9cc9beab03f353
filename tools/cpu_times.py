#!/usr/bin/env python3
"""Prints the ngspice analysis time of every bench run below a sign-off folder, command benches included."""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)")


def times(folder):
    """{(configuration, bench, point): seconds} of every bench run; a log without the line is an error.

    Runs lie in CONFIGURATION/spec/BENCH/POINT below folder, and a fault's in
    CONFIGURATION/faults/FAULT/run/spec/BENCH/POINT, which is named by that path. When folder is one
    configuration's own, its runs are named by its name. A deck bench has its run.log. A command bench runs its own decks beside its
    command.log, each with a log of the deck's name, and counts their sum; one that runs no deck is
    not listed."""
    folder = Path(folder)
    found, missing = {}, []

    def seconds(log):
        matches = PATTERN.findall(log.read_text(errors="replace")) if log.is_file() else []
        if not matches:
            missing.append(str(log))
        return sum(float(value) for value in matches)

    def key(run):
        configuration = run.parent.parent.parent.relative_to(folder).as_posix()
        return (folder.resolve().name if configuration == "." else configuration, run.parent.name, run.name)

    for log in sorted(folder.glob("**/spec/*/*/run.log")):
        unread = len(missing)
        value = seconds(log)
        if len(missing) == unread:
            found[key(log.parent)] = value
    for command in sorted(folder.glob("**/spec/*/*/command.log")):
        decks = sorted(command.parent.glob("*.sp"))
        if decks:
            found[key(command.parent)] = sum(seconds(deck.with_suffix(".log")) for deck in decks)
    return found, missing


def walls(folder):
    """{(configuration, bench, point): seconds} from the start of each run's tool to the end of its log.

    signoff writes LOG.cmd as it starts a deck's ngspice (run.log) or a command (command.log), so the
    wall time of a run is the age of its log at its last write, counted from its .cmd file."""
    folder = Path(folder)
    found = {}
    for name in ("run.log", "command.log"):
        for log in sorted(folder.glob(f"**/spec/*/*/{name}")):
            started = log.with_name(name + ".cmd")
            if started.is_file():
                configuration = log.parent.parent.parent.parent.relative_to(folder).as_posix()
                key = (folder.resolve().name if configuration == "." else configuration, log.parent.parent.name,
                       log.parent.name)
                found[key] = log.stat().st_mtime - started.stat().st_mtime
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_times.py FOLDER", file=sys.stderr)
        return 2
    found, missing = times(argv[1])
    if not found:
        print(f"no bench run with an analysis time below {argv[1]}", file=sys.stderr)
        return 1
    for (configuration, bench, point), seconds in sorted(found.items()):
        print(f"{configuration:12s} {bench:16s} {point:24s} {seconds:8.1f} s")
    elapsed = walls(argv[1])
    for configuration, bench in sorted({(configuration, bench) for configuration, bench, _ in [*found, *elapsed]}):
        analysis = [value for (owner, name, _), value in found.items() if (owner, name) == (configuration, bench)]
        wall = [value for (owner, name, _), value in elapsed.items() if (owner, name) == (configuration, bench)]
        longest = f"{max(analysis):8.1f} s" if analysis else " no deck"
        print(f"{configuration:12s} {bench:16s} {'longest':24s} {longest}"
              + (f", longest wall time {max(wall):.1f} s" if wall else ", no wall time"))
        if analysis:
            print(f"{configuration:12s} {bench:16s} {'all runs':24s} {sum(analysis):8.1f} s")
    for configuration in sorted({configuration for configuration, _, _ in found}):
        total = sum(value for (owner, _, _), value in found.items() if owner == configuration)
        print(f"{configuration:12s} {'all benches':41s} {total / 60:8.1f} min")
    print(f"{'all':12s} {'all benches':41s} {sum(found.values()) / 60:8.1f} min")
    for log in missing:
        print(f"no analysis time in {log}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
