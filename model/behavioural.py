#!/usr/bin/env python3
"""Writes the corner table of the behavioural SystemVerilog model (model/fibsar.sv) from the model bench's logs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fibsar_model  # noqa: E402
import parameters  # noqa: E402

MODEL = ROOT / "model" / "fibsar.sv"
CORNERS = ("tt", "ss_cold", "ff_hot")
VREF = 1.2
BEGIN = "  // corner table begin"
END = "  // corner table end"
SCALARS = ("gain", "offset_mv", "noise_mv", "ktc_noise_mv")


class GeneratorError(Exception):
    pass


def corner_parameters(folder, corner):
    """The parameter set that the model bench printed at one corner, from FOLDER/CORNER/command.log."""
    log = Path(folder) / corner / "command.log"
    if not log.is_file():
        raise GeneratorError(f"{log} is missing")
    names = [*parameters.WEIGHT_NAMES, "gain", "offset_mv", "noise_mv", "ktc_noise_mv", "settling_fraction",
             "tracking_t0_ps", "tracking_t2_ps", "tracking_t4_ps"]
    try:
        found = parameters.figures(log.read_text(errors="replace"), names, str(log))
        return parameters.from_figures(found, VREF)
    except (parameters.BenchError, fibsar_model.ParameterError) as error:
        raise GeneratorError(f"{log}: {error}") from None


def literal(value):
    """A real literal that Icarus reads back to the same double."""
    text = repr(float(value))
    return text if any(mark in text for mark in ".e") else text + ".0"


def table(corners, run):
    """The lines between the table markers, ideal corner last."""
    lines = [f"{BEGIN}, written by model/behavioural.py from {run}",
             "  initial begin",
             "    case (CORNER)"]
    for name, found in [*corners.items(), ("ideal", fibsar_model.Parameters.ideal(vref=VREF))]:
        lines += [f'      "{name}": begin',
                  f"        weights = '{{{', '.join(literal(weight) for weight in found.weights)}}};"]
        lines += [f"        {scalar} = {literal(getattr(found, scalar))};" for scalar in SCALARS]
        lines.append("      end")
    lines += ['      default: $fatal(1, "fibsar: corner %0s is not in the table", CORNER);',
              "    endcase",
              "  end",
              END]
    return lines


def rewrite(model, lines):
    """The model text with its table replaced; the markers must stand once each, in order."""
    text = Path(model).read_text().splitlines()
    begins = [index for index, line in enumerate(text) if line.startswith(BEGIN)]
    ends = [index for index, line in enumerate(text) if line == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise GeneratorError(f"{model}: the table markers are not found once each, in order")
    return "\n".join([*text[:begins[0]], *lines, *text[ends[0] + 1:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's folder, which holds CORNER/command.log for each corner")
    parser.add_argument("--run", required=True, help="the run that made the logs, as the table will name it")
    parser.add_argument("--model", default=str(MODEL), help="the model file to rewrite")
    args = parser.parse_args(argv)
    try:
        corners = {corner: corner_parameters(args.folder, corner) for corner in CORNERS}
        text = rewrite(args.model, table(corners, args.run))
    except (GeneratorError, OSError) as error:
        print(f"behavioural: error: {error}", file=sys.stderr)
        return 1
    Path(args.model).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
