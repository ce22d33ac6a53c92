import argparse
import math
import sys

import numpy as np

import spectrum

FitError = spectrum.MeasurementError

SOURCE_OHMS = 100.0

MIN_ROWS = 3

# one-tone points within this many dB of the smallest level's gain follow the cubic; the points
# beyond set the clamp
CUBIC_SPAN_DB = 0.5
MIN_CUBIC_POINTS = 1
MIN_CLAMP_POINTS = 1

# the largest one-tone amplitude must exceed the fitted clamp by 2%, else the clamp is a guess
REACH = 0.98

# phases for the describing functions: 1024 points hold the fundamental of a clamped cubic to
# better than 1e-6 of itself, and 128 by 128 hold the two-tone lines to better than 0.01 dB
ONE_TONE_STEPS = 1024
TWO_TONE_STEPS = 128

MEASURED = ("twotone_prf_dbm", "im3_dbc", "im3_sign", "offset_v", "vcm_v", "v_standby_v", "v_pd_v",
            "idd_run_a", "idd_standby_a", "idd_pd_a")


def available_volts(dbm):
    return np.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def dbm_of_volts(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def clamped_cubic(u, a1, a3, ulim):
    limited = np.clip(u, -ulim, ulim)
    return a1 * limited + a3 * limited ** 3


def turning_point(a1, a3):
    return math.sqrt(a1 / (3 * abs(a3))) if a3 < 0 else math.inf


def describing_function(amplitudes, a1, a3, ulim):
    """IF fundamental of the clamped cubic for one tone of each amplitude."""
    theta = (np.arange(ONE_TONE_STEPS) + 0.5) * 2 * math.pi / ONE_TONE_STEPS
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    output = clamped_cubic(np.outer(amplitudes, np.cos(theta)), a1, a3, ulim)
    return 2 * np.mean(output * np.cos(theta), axis=1)


def two_tone_lines(amplitude, a1, a3, ulim):
    """Fundamental and 2 f1 - f2 product of the clamped cubic for two equal tones, as phasors."""
    theta = (np.arange(TWO_TONE_STEPS) + 0.5) * 2 * math.pi / TWO_TONE_STEPS
    first, second = np.meshgrid(theta, theta, indexing="ij")
    output = clamped_cubic(amplitude * (np.cos(first) + np.cos(second)), a1, a3, ulim)
    fundamental = 2 * np.mean(output * np.exp(-1j * first))
    product = 2 * np.mean(output * np.exp(-1j * (2 * first - second)))
    return fundamental, product


def im3_dbc(amplitude, a1, a3, ulim):
    fundamental, product = two_tone_lines(amplitude, a1, a3, ulim)
    return 20 * math.log10(abs(product) / abs(fundamental))


def read_onetone(path):
    tokens, values = spectrum.read_table(path)
    header = [token.lower() for token in tokens]
    if sorted(header) != ["gain_db", "prf_dbm"]:
        raise FitError(f"{path} needs the columns prf_dbm and gain_db, not {' '.join(tokens)}")
    rows = sorted((row[header.index("prf_dbm")], row[header.index("gain_db")]) for row in values)
    if len(rows) < MIN_ROWS:
        raise FitError(f"{path} has {len(rows)} one-tone rows, at least {MIN_ROWS} are needed")
    levels = [level for level, _ in rows]
    if len(set(levels)) != len(levels):
        raise FitError(f"{path} lists one RF level twice")
    return np.array(rows)


def read_measured(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise FitError(f"{path} line {number} is not 'name value'")
        name, value = fields
        try:
            value = float(value)
        except ValueError:
            raise FitError(f"{path} line {number} has a non-numeric value")
        if not math.isfinite(value):
            raise FitError(f"{path} line {number} has a non-finite value")
        if name in values:
            raise FitError(f"{path} gives {name} twice")
        values[name] = value
    missing = [name for name in MEASURED if name not in values]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    if values["im3_sign"] not in (-1.0, 1.0):
        raise FitError(f"{path} gives im3_sign {values['im3_sign']:g}, not -1 or 1")
    return values


def split_sweep(onetone):
    """Number of one-tone points, from the smallest level up, that follow the cubic."""
    gains = onetone[:, 1]
    outside = np.flatnonzero(np.abs(gains - gains[0]) > CUBIC_SPAN_DB)
    count = int(outside[0]) if len(outside) else len(gains)
    if count < MIN_CUBIC_POINTS:
        raise FitError(f"{count} one-tone points lie within {CUBIC_SPAN_DB:g} dB of the smallest "
                       f"level's gain, at least {MIN_CUBIC_POINTS} are needed")
    if len(gains) - count < MIN_CLAMP_POINTS:
        raise FitError(f"no one-tone point leaves the smallest level's gain by more than "
                       f"{CUBIC_SPAN_DB:g} dB, so the sweep does not reach the clamp")
    return count


def fit_cubic(levels, gains, twotone_volts, dbc, sign):
    """a1 and a3 of the given sign from the small one-tone points and the two-tone product."""
    amplitudes = available_volts(levels)

    def residuals(parameters):
        a1, magnitude = parameters
        a3 = sign * magnitude
        linear = a1 + 0.75 * a3 * amplitudes ** 2
        fundamental = a1 + 2.25 * a3 * twotone_volts ** 2
        if a1 <= 0 or magnitude <= 0 or np.any(linear <= 0) or fundamental <= 0:
            raise FitError("the cubic fit left the region of positive gain")
        product = 0.75 * magnitude * twotone_volts ** 2
        return np.append(20 * np.log10(linear) - gains, 20 * math.log10(product / fundamental) - dbc)

    # gauss-newton from the smallest level's gain and the product taken against it
    a1 = 10 ** (gains[0] / 20)
    parameters = np.array([a1, 10 ** (dbc / 20) * a1 / (0.75 * twotone_volts ** 2)])
    for _ in range(50):
        current = residuals(parameters)
        jacobian = np.empty((len(current), 2))
        for column in range(2):
            moved = parameters.copy()
            moved[column] *= 1 + 1e-7
            jacobian[:, column] = (residuals(moved) - current) / (parameters[column] * 1e-7)
        step = np.linalg.lstsq(jacobian, -current, rcond=None)[0]
        parameters = parameters + step
        if np.all(np.abs(step) <= 1e-9 * np.abs(parameters)):
            residuals(parameters)
            return parameters[0], sign * parameters[1]
    raise FitError("the cubic fit did not converge in 50 steps")


def fit_clamp(levels, gains, lowest, a1, a3):
    """ulim from the one-tone points past the cubic region, against the describing function."""
    amplitudes = available_volts(levels)
    largest = amplitudes[-1]

    def cost(ulim):
        fundamental = describing_function(amplitudes, a1, a3, ulim)
        if np.any(fundamental <= 0):
            return math.inf
        return float(np.sum((20 * np.log10(fundamental / amplitudes) - gains) ** 2))

    # the clamp lies above every amplitude that the cubic fit used, and never above the
    # turning point, where a compressive cubic would fold back
    upper = min(turning_point(a1, a3), 2 * largest)
    if upper <= lowest:
        raise FitError(f"the turning point {upper:.4g} V lies below the one-tone amplitude "
                       f"{lowest:.4g} V that the cubic fit used")
    grid = np.geomspace(lowest, upper, 400)
    best = int(np.argmin([cost(ulim) for ulim in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) <= cost(right):
            high = right
        else:
            low = left
    ulim = (low + high) / 2
    if ulim >= REACH * largest:
        raise FitError(f"the fitted clamp {ulim:.4g} V lies above the largest one-tone amplitude "
                       f"{largest:.4g} V, so the sweep does not reach it")
    return ulim


def fit(onetone, measured):
    count = split_sweep(onetone)
    levels, gains = onetone[:, 0], onetone[:, 1]
    twotone_volts = float(available_volts(measured["twotone_prf_dbm"]))
    a1, a3 = fit_cubic(levels[:count], gains[:count], twotone_volts, measured["im3_dbc"],
                       measured["im3_sign"])
    bend = 20 * math.log10(abs(1 + 0.75 * a3 / a1 * float(available_volts(levels[0])) ** 2))
    if abs(bend) > CUBIC_SPAN_DB:
        raise FitError(f"the fitted cubic moves the gain at {levels[0]:g} dBm by {bend:.2f} dB, "
                       f"more than {CUBIC_SPAN_DB:g} dB, so the sweep needs a smaller level")
    reach = float(available_volts(levels[count - 1]))
    ulim = fit_clamp(levels[count:], gains[count:], reach, a1, a3)

    amplitudes = available_volts(levels)
    errors = 20 * np.log10(describing_function(amplitudes, a1, a3, ulim) / amplitudes) - gains
    errors = np.append(errors, im3_dbc(twotone_volts, a1, a3, ulim) - measured["im3_dbc"])
    return {
        "a1": a1,
        "a3": a3,
        "ulim": ulim,
        "iip3_dbm": dbm_of_volts(math.sqrt(4 / 3 * abs(a1 / a3))),
        "rms_db": float(np.sqrt(np.mean(errors ** 2))),
        "worst_db": float(np.max(np.abs(errors))),
    }


def parameter_lines(result, measured, corner, vdd, notes):
    lines = ["# generated by benches/modelfit.py in the model bench, and copied to model/params by "
             "make model-params; do not edit"]
    lines += [f"# {note}" for note in notes]
    lines += [
        f"corner {corner}",
        f"vdd {vdd:.6g}",
        f"a1 {result['a1']:.6g}  # V/V",
        f"a3 {result['a3']:.6g}  # 1/V^2",
        f"ulim {result['ulim']:.6g}  # V",
        f"offset {measured['offset_v']:.6g}  # V, differential",
        f"vcm {measured['vcm_v']:.6g}  # V",
        f"v_standby {measured['v_standby_v']:.6g}  # V",
        f"v_pd {measured['v_pd_v']:.6g}  # V",
        f"idd_run {measured['idd_run_a']:.6g}  # A",
        f"idd_standby {measured['idd_standby_a']:.6g}  # A",
        f"idd_pd {measured['idd_pd_a']:.6g}  # A",
    ]
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="modelfit.py", description="model parameters from the model bench's transistor figures")
    parser.add_argument("onetone", help="table with the columns prf_dbm and gain_db")
    parser.add_argument("measured", help="'name value' lines of the two-tone, offset, levels and currents")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--note", action="append", default=[], help="comment line for the file's head")
    parser.add_argument("--out", required=True, help="parameter file to write")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        onetone = read_onetone(arguments.onetone)
        measured = read_measured(arguments.measured)
        result = fit(onetone, measured)
    except FitError as error:
        print(f"modelfit: {error}", file=sys.stderr)
        return 1

    lines = parameter_lines(result, measured, arguments.corner, arguments.vdd, arguments.note)
    try:
        with open(arguments.out, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        print(f"modelfit: cannot write {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"a1_v_per_v = {result['a1']:.6g}")
    print(f"a3_per_v2 = {result['a3']:.6g}")
    print(f"ulim_v = {result['ulim']:.6g}")
    print(f"iip3_fit_dbm = {result['iip3_dbm']:.6g}")
    print(f"fit_rms_db = {result['rms_db']:.6g}")
    print(f"fit_worst_db = {result['worst_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
