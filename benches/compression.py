import os
import sys

import spectrum

TableError = spectrum.MeasurementError

MIN_ROWS = 3
NO_COMPRESSION = 3


def read_table(path):
    tokens, values = spectrum.read_table(path)
    header = [token.lower() for token in tokens]
    if sorted(header) != ["gain_db", "prf_dbm"]:
        raise TableError(f"{path} needs the header prf_dbm gain_db, not {' '.join(tokens)}")
    power_column = header.index("prf_dbm")
    gain_column = header.index("gain_db")
    rows = [(row[power_column], row[gain_column]) for row in values]
    if len(rows) < MIN_ROWS:
        raise TableError(f"{path} has {len(rows)} rows, at least {MIN_ROWS} are needed")

    rows.sort()
    powers = [power for power, _ in rows]
    if len(set(powers)) != len(powers):
        raise TableError(f"{path} lists one RF level twice")
    return rows


def compression_point(rows):
    rows = sorted(rows)
    small_signal = rows[0][1]
    target = small_signal - 1
    for (power_low, gain_low), (power_high, gain_high) in zip(rows, rows[1:]):
        if gain_low > target >= gain_high:
            fraction = (gain_low - target) / (gain_low - gain_high)
            return small_signal, power_low + fraction * (power_high - power_low)
    return small_signal, None


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: compression.py TABLE", file=sys.stderr)
        return 2
    path = os.path.expandvars(arguments[0])

    try:
        rows = read_table(path)
    except TableError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    small_signal, p1db = compression_point(rows)
    print(f"gain_ss_db = {small_signal:.6g}")
    if p1db is None:
        print(f"compression: the gain stays within 1 dB of {small_signal:g} dB up to "
              f"{rows[-1][0]:g} dBm", file=sys.stderr)
        return NO_COMPRESSION
    print(f"p1db_in_dbm = {p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
