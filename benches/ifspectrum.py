import argparse
import math
import sys

from intermod import COLUMNS, WINDOW, check_steps
from spectrum import MeasurementError, last_window, read_record, tone_amplitude

# a line this far down is leakage of the projection on any record, so it is printed at the floor
FLOOR_DBV = -200.0


def if_lines(spacing, count):
    if spacing <= 0 or count < 1:
        raise MeasurementError("the IF lines need a positive spacing and at least one line")
    return [spacing * index for index in range(1, count + 1)]


def line_amplitudes(path, lines, frf1, frf2, flo, window):
    record = read_record(path, COLUMNS)
    time = record["time"]
    t0, t1 = last_window(time, window, (frf1, frf2, flo, *lines))

    # the finer step limit of the intermod script, because the lo feedthrough can exceed the lines
    try:
        check_steps(time, t0, (frf1, frf2, flo))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}")

    output = record["ifp"] - record["ifn"]
    return [tone_amplitude(time, output, frequency, t0, t1) for frequency in lines]


def dbv(amplitude):
    if amplitude <= 10 ** (FLOOR_DBV / 20):
        return FLOOR_DBV
    return 20 * math.log10(amplitude)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="ifspectrum.py",
        description="differential IF amplitude of two-tone records at multiples of a spacing")
    parser.add_argument("records", nargs="+", metavar="NAME=FILE",
                        help="a column name and the wrdata record that fills it")
    parser.add_argument("--spacing", type=float, default=5e6, help="IF line spacing in Hz")
    parser.add_argument("--count", type=int, default=10, help="number of IF lines")
    parser.add_argument("--frf1", type=float, default=2.51e9, help="first RF tone in Hz")
    parser.add_argument("--frf2", type=float, default=2.515e9, help="second RF tone in Hz")
    parser.add_argument("--flo", type=float, default=2.5e9, help="LO in Hz")
    parser.add_argument("--window", type=float, default=WINDOW, help="window at the end of the record in s")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        lines = if_lines(arguments.spacing, arguments.count)
        columns = []
        for given in arguments.records:
            name, separator, path = given.partition("=")
            if not separator or not name or not path:
                raise MeasurementError(f"{given!r} is not NAME=FILE")
            amplitudes = line_amplitudes(path, lines, arguments.frf1, arguments.frf2,
                                         arguments.flo, arguments.window)
            columns.append((name, [dbv(amplitude) for amplitude in amplitudes]))
    except MeasurementError as error:
        print(f"ifspectrum: {error}", file=sys.stderr)
        return 1

    print("if_mhz " + " ".join(f"{name}_dbv" for name, _ in columns))
    for index, frequency in enumerate(lines):
        values = " ".join(f"{values[index]:.2f}" for _, values in columns)
        print(f"{frequency / 1e6:g} {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
