import argparse
import math
import os
import sys

import numpy as np

MIN_POINTS = 16
STEPS_PER_PERIOD = 8

COLUMNS = {
    "gain": ("ifp", "ifn", "emfp", "emfn"),
    "flatness": ("ifp", "ifn", "emfp", "emfn"),
    "offset": ("ifp", "ifn", "lkp", "lkn"),
    "quad": ("outp", "outn", "logp", "logn", "supply"),
    "wake": ("ifp", "ifn", "en"),
}

WINDOWS = {"gain": 100e-9, "flatness": 500e-9, "offset": 10e-9, "quad": 10e-9, "wake": 100e-9}
MIN_PHASES = 3
# the four windows of the datasheet and the last one, which they are judged against
MIN_WAKE_WINDOWS = 5
# a differential gate swing below this cannot switch the quad
MIN_SWING = 0.1


class MeasurementError(Exception):
    pass


def column_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path):
    """Header tokens and numeric rows of a whitespace table, refusing anything garbled."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} has a non-numeric field")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number} has a non-finite field")
        rows.append(row)
    return header, rows


def read_record(path, names):
    tokens, rows = read_table(path)
    header = [column_name(token) for token in tokens]
    if header[0] != "time":
        raise MeasurementError(f"{path} has no header line starting with time")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path} repeats a column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks column {', '.join(missing)}")

    if len(rows) < MIN_POINTS:
        raise MeasurementError(f"{path} has {len(rows)} points, at least {MIN_POINTS} are needed")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has a time axis that is not increasing")
    record = {"time": time}
    for name in names:
        record[name] = data[:, header.index(name)]
    return record


def check_periods(window, frequencies):
    if window <= 0:
        raise MeasurementError("the window must be positive")
    for frequency in frequencies:
        cycles = frequency * window
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(
                f"a {window:g} s window holds {cycles:g} periods of {frequency:g} Hz, not a whole number")


def check_steps(time, t0, t1, frequencies):
    inside = time[(time > t0) & (time <= t1)]
    if len(inside) + 1 < MIN_POINTS:
        raise MeasurementError(f"the window holds {len(inside) + 1} points, at least {MIN_POINTS} are needed")
    # the trapezoidal projection stays within 0.01 dB of a clean tone up to an eighth of its period
    largest = np.max(np.diff(np.concatenate(([t0], inside))))
    limit = 1 / (STEPS_PER_PERIOD * max(frequencies))
    if largest > limit * (1 + 1e-9):
        raise MeasurementError(
            f"the largest time step in the window is {largest:g} s, more than {limit:g} s")


def last_window(time, window, frequencies):
    check_periods(window, frequencies)
    t1 = time[-1]
    t0 = t1 - window
    if t0 < time[0] - 1e-9 * window:
        raise MeasurementError(
            f"the record spans {t1 - time[0]:g} s, shorter than the {window:g} s window")
    t0 = max(t0, time[0])
    check_steps(time, t0, t1, frequencies)
    return t0, t1


def window_samples(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(f"the window {t0:g} to {t1:g} s is not inside the record")
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return times, values


def window_mean(t, v, t0, t1):
    times, values = window_samples(t, v, t0, t1)
    return np.trapezoid(values, times) / (t1 - t0)


def tone_phasor(t, v, f, t0, t1):
    # trapezoidal projection onto cos and sin on the simulator's own time points, over exactly
    # the window, which must hold whole periods of every tone present to reject them. the mean
    # is removed first because an uneven grid lets a large dc level leak into the projection.
    # the phase is taken at t0, so v = |p| cos(2 pi f (t - t0) + angle(p)).
    times, values = window_samples(t, v, t0, t1)
    values = values - np.trapezoid(values, times) / (t1 - t0)
    phase = 2 * math.pi * f * (times - t0)
    in_phase = np.trapezoid(values * np.cos(phase), times)
    quadrature = np.trapezoid(values * np.sin(phase), times)
    return 2 / (t1 - t0) * complex(in_phase, -quadrature)


def tone_amplitude(t, v, f, t0, t1):
    return abs(tone_phasor(t, v, f, t0, t1))


def tone_gain(record, fif, frf, t0, t1):
    time = record["time"]
    if_amplitude = tone_amplitude(time, record["ifp"] - record["ifn"], fif, t0, t1)
    available = tone_amplitude(time, record["emfp"] - record["emfn"], frf, t0, t1) / 2
    if if_amplitude <= 0 or available <= 0:
        raise MeasurementError("the IF or the RF amplitude is zero, so the gain is undefined")
    return 20 * math.log10(if_amplitude / available), if_amplitude


def measure_gain(record, fif, frf, flo, window):
    t0, t1 = last_window(record["time"], window, (fif, frf, flo))
    gain, if_amplitude = tone_gain(record, fif, frf, t0, t1)
    return {"gain_db": gain, "if_mv": if_amplitude * 1e3}


def measure_flatness(record, fif, frf, fif2, frf2, flo, window):
    # two rf tones in one record: the gain at fif against the gain at the reference fif2
    if fif == fif2 or frf == frf2:
        raise MeasurementError("the two tones must differ in both rf and if")
    t0, t1 = last_window(record["time"], window, (fif, frf, fif2, frf2, flo))
    gain, _ = tone_gain(record, fif, frf, t0, t1)
    reference, _ = tone_gain(record, fif2, frf2, t0, t1)
    return {"gain_db": gain, "gain_ref_db": reference, "flatness_db": abs(gain - reference)}


def measure_offset(record, flo, window, rsource):
    time = record["time"]
    t0, t1 = last_window(time, window, (flo,))
    offset = window_mean(time, record["ifp"] - record["ifn"], t0, t1)
    leak_p = tone_amplitude(time, record["lkp"], flo, t0, t1)
    leak_n = tone_amplitude(time, record["lkn"], flo, t0, t1)
    power = (leak_p ** 2 + leak_n ** 2) / (2 * rsource)
    if power <= 0:
        raise MeasurementError("the LO leakage is exactly zero, so its power in dBm is undefined")
    return {
        "offset_mv": offset * 1e3,
        "lo_leak_dbm": 10 * math.log10(power / 1e-3),
    }


def rising_edge(time, signal):
    # the first crossing of half the final level, interpolated between samples
    half = signal[-1] / 2
    if signal[-1] <= 0:
        raise MeasurementError("EN ends low, so the record holds no wake")
    if signal[0] >= half:
        raise MeasurementError("EN is already high where the record starts")
    after = np.flatnonzero(signal >= half)[0]
    before = after - 1
    return time[before] + (half - signal[before]) * (time[after] - time[before]) / (signal[after] - signal[before])


def measure_wake(record, fif, frf, flo, window, tolerance_db):
    # the IF tone over successive windows after EN rises, each against the last. the wake time is
    # the start of the first window from which every window is within tolerance of the last.
    time = record["time"]
    frequencies = (fif, frf, flo)
    check_periods(window, frequencies)
    start = rising_edge(time, record["en"])
    count = int((time[-1] - start) / window * (1 + 1e-9))
    if count < MIN_WAKE_WINDOWS:
        raise MeasurementError(
            f"the record holds {count} windows of {window:g} s after EN rises, at least {MIN_WAKE_WINDOWS} are needed")

    difference = record["ifp"] - record["ifn"]
    amplitudes = []
    for index in range(count):
        t0 = start + index * window
        t1 = min(t0 + window, time[-1])
        check_steps(time, t0, t1, frequencies)
        amplitudes.append(tone_amplitude(time, difference, fif, t0, t1))
    if amplitudes[-1] <= 0:
        raise MeasurementError("the IF is exactly zero in the last window")
    levels = [20 * math.log10(amplitude / amplitudes[-1]) if amplitude > 0 else -math.inf
              for amplitude in amplitudes]

    settled = count - 1
    while settled > 0 and abs(levels[settled - 1]) <= tolerance_db:
        settled -= 1
    if settled == count - 1:
        raise MeasurementError(
            f"the IF has not settled, the window before the last is {levels[-2]:.2f} dB from it")

    nanoseconds = window * 1e9
    figures = []
    for index, level in enumerate(levels):
        figures.append((f"window_{index * nanoseconds:g}_{(index + 1) * nanoseconds:g}_ns_db", level))
    figures.append(("wake_ns", settled * nanoseconds))
    for index, level in enumerate(levels[:MIN_WAKE_WINDOWS - 1]):
        figures.append((f"shortfall_{index * nanoseconds:g}_{(index + 1) * nanoseconds:g}_ns_db", -level))
    return figures


def phase_ends(on, time, shortest):
    # last sample of every run of on that lasts at least shortest, so that a peak coupled onto
    # an edge does not count as a phase
    edges = np.diff(on.astype(int))
    starts = np.flatnonzero(edges == 1) + 1
    ends = np.flatnonzero(edges == -1)
    if on[0]:
        starts = np.concatenate(([0], starts))
    ends = ends[ends >= starts[0]] if len(starts) else ends[:0]
    starts = starts[:len(ends)]
    return ends[time[ends] - time[starts] >= shortest]


def measure_quad(record, flo, window, rl):
    # each side's current reaches one load while its lo line is high and the other load while it
    # is low. the loads are sampled at the end of every clean phase, where their rc has settled,
    # and both phases are averaged so that a mismatch between the loads cancels.
    time = record["time"]
    t0, t1 = last_window(time, window, (flo,))
    inside = (time >= t0) & (time <= t1)
    # the gate lines ride on a dc level of their own, so the phases come from their difference,
    # judged against its own swing. percentiles keep short peaks coupled back from the quad out.
    difference = (record["logp"] - record["logn"])[inside]
    high = np.percentile(difference, 90)
    low = np.percentile(difference, 10)
    swing = high - low
    if swing < MIN_SWING:
        raise MeasurementError(
            f"the lo lines differ by a swing of {swing:g} V, less than {MIN_SWING:g} V")
    shortest = 0.25 / flo
    phase_p = phase_ends(difference > low + 0.8 * swing, time[inside], shortest)
    phase_n = phase_ends(difference < low + 0.2 * swing, time[inside], shortest)
    if min(len(phase_p), len(phase_n)) < MIN_PHASES:
        raise MeasurementError(
            f"only {len(phase_p)} and {len(phase_n)} clean lo phases in the window, {MIN_PHASES} are needed")
    drop_p = (record["supply"] - record["outp"])[inside]
    drop_n = (record["supply"] - record["outn"])[inside]
    side_p = (np.mean(drop_p[phase_p]) + np.mean(drop_n[phase_n])) / (2 * rl)
    side_n = (np.mean(drop_n[phase_p]) + np.mean(drop_p[phase_n])) / (2 * rl)
    return [("quad_ma", side_p * 1e3), ("quad_ma", side_n * 1e3)]


def record_path(given, name, program):
    """The record to read: the given path, else NAME.txt in the run folder."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(f"{program}: give --file or set SIGNOFF_DIR")
    return os.path.join(folder, f"{name}.txt")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="spectrum.py", description="tone and offset figures from a wrdata record")
    parser.add_argument("mode", choices=sorted(COLUMNS))
    parser.add_argument("--file", help="record to read, default $SIGNOFF_DIR/MODE.txt")
    parser.add_argument("--fif", type=float, default=10e6, help="IF in Hz")
    parser.add_argument("--frf", type=float, default=2.51e9, help="RF in Hz")
    parser.add_argument("--fif2", type=float, default=10e6, help="reference IF of flatness in Hz")
    parser.add_argument("--frf2", type=float, default=2.51e9, help="reference RF of flatness in Hz")
    parser.add_argument("--flo", type=float, default=2.5e9, help="LO in Hz")
    parser.add_argument("--window", type=float, help="window at the end of the record in s")
    parser.add_argument("--rsource", type=float, default=50.0, help="RF source resistor in ohm")
    parser.add_argument("--rl", type=float, default=299.3, help="nominal load resistance of one side in ohm")
    parser.add_argument("--tolerance", type=float, default=0.5, help="settling band of wake in dB")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        path = record_path(arguments.file, arguments.mode, "spectrum")
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1
    window = arguments.window if arguments.window is not None else WINDOWS[arguments.mode]

    try:
        if min(arguments.fif, arguments.frf, arguments.fif2, arguments.frf2, arguments.flo,
               arguments.rsource, arguments.rl) <= 0:
            raise MeasurementError("frequencies and resistors must be positive")
        if arguments.tolerance <= 0:
            raise MeasurementError("the settling band must be positive")
        record = read_record(path, COLUMNS[arguments.mode])
        if arguments.mode == "gain":
            figures = measure_gain(record, arguments.fif, arguments.frf, arguments.flo, window).items()
        elif arguments.mode == "flatness":
            figures = measure_flatness(record, arguments.fif, arguments.frf, arguments.fif2, arguments.frf2,
                                       arguments.flo, window).items()
        elif arguments.mode == "offset":
            figures = measure_offset(record, arguments.flo, window, arguments.rsource).items()
        elif arguments.mode == "wake":
            figures = measure_wake(record, arguments.fif, arguments.frf, arguments.flo, window, arguments.tolerance)
        else:
            figures = measure_quad(record, arguments.flo, window, arguments.rl)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    # signoff counts a figure printed twice alike in one run once, and the two sides of the quad can
    # agree to six digits, so every figure carries nine
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
