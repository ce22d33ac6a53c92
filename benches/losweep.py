import argparse
import os
import sys

from seeds import read_figure
from spectrum import MeasurementError

REFERENCE = 1.0
TOLERANCE_DB = 1.0


def numbers(text, what):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"the {what} {text!r} are not numbers separated by commas")
    if len(set(values)) != len(values):
        raise MeasurementError(f"the {what} {text!r} repeat a value")
    return values


def run_folder(folder, corner, level, resistance):
    # signoff sorts the swept parameters by name and writes their values as floats
    return os.path.join(folder, f"{corner}_loamp_{float(level)}_rlo_{float(resistance)}")


def least_level(gains, reference=REFERENCE, tolerance=TOLERANCE_DB):
    """The least level at or below the reference that, with every level between it and the reference,
    keeps the gain within tolerance of the gain at the reference."""
    if reference not in gains:
        raise MeasurementError(f"there is no gain at the reference level {reference:g}")
    least = reference
    for level in sorted((level for level in gains if level < reference), reverse=True):
        if abs(gains[level] - gains[reference]) > tolerance:
            break
        least = level
    return least


def sweep(folder, corners, levels, resistances):
    """Rows of corner, resistance, gains and least level, and the messages of what was missing."""
    if REFERENCE not in levels:
        raise MeasurementError(f"the levels must include the reference loamp {REFERENCE:g}")
    rows, errors = [], []
    for corner in corners:
        for resistance in resistances:
            gains = {}
            for level in levels:
                path = os.path.join(run_folder(folder, corner, level, resistance), "post.log")
                try:
                    gains[level] = read_figure(path, "gain_db")
                except MeasurementError as error:
                    errors.append(str(error))
            least = least_level(gains) if len(gains) == len(levels) else None
            rows.append((corner, resistance, [gains.get(level) for level in levels], least))
    return rows, errors


def table(rows, levels):
    lines = ["corner rlo_ohm " + " ".join(f"{level:g}" for level in levels) + " least_loamp"]
    for corner, resistance, gains, least in rows:
        cells = [f"{gain:.4f}" if gain is not None else "-" for gain in gains]
        lines.append(" ".join([corner, f"{resistance:g}", *cells, f"{least:g}" if least is not None else "-"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="losweep.py", description="gain over the LO level from a signoff sim run of the gain bench")
    parser.add_argument("folder", help="the bench's folder, for example build/lo_sensitivity/sim/spec/gain")
    parser.add_argument("--corners", required=True, help="corners separated by commas")
    parser.add_argument("--levels", required=True, help="loamp values separated by commas, 1 among them")
    parser.add_argument("--resistances", default="50", help="rlo values in ohm separated by commas")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        corners = arguments.corners.split(",")
        levels = numbers(arguments.levels, "levels")
        resistances = numbers(arguments.resistances, "resistances")
        rows, errors = sweep(arguments.folder, corners, levels, resistances)
    except MeasurementError as error:
        print(f"losweep: {error}", file=sys.stderr)
        return 1

    print("\n".join(table(rows, levels)))
    for error in errors:
        print(f"losweep: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
