import math
import os
import sys

MIN_ROWS = 3
NO_COMPRESSION = 3


class TableError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise TableError(f"{path} is empty")

    header = [token.lower() for token in lines[0]]
    if sorted(header) != ["gain_db", "prf_dbm"]:
        raise TableError(f"{path} needs the header prf_dbm gain_db, not {' '.join(lines[0])}")
    power_column = header.index("prf_dbm")
    gain_column = header.index("gain_db")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise TableError(f"{path} line {number} has {len(fields)} fields, not 2")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path} line {number} has a non-numeric field")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path} line {number} has a non-finite field")
        rows.append((values[power_column], values[gain_column]))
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
