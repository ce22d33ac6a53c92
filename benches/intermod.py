import argparse
import math
import sys

import numpy as np

from spectrum import MeasurementError, last_window, read_record, record_path, tone_amplitude, tone_phasor

COLUMNS = ("ifp", "ifn", "emfp", "emfn")
WINDOW = 200e-9

# a product further below its fundamental than this is lost in the simulator's tolerances and the
# projection's leakage, so the intercept would only be a bound: raise the tone level instead
MIN_IM3_DBC = -80.0

# on an uneven grid the trapezoidal projection lets a line at the LO or twice the LO into the IM3
# bins at about -90 dB of its own size with steps of a fortieth of the fastest tone's period, but at
# -56 dB with an eighth. the LO feedthrough can exceed the IF tones, so the finer limit is held.
STEPS_PER_PERIOD = 40

# an input tone under a tenth of the other, or an IF tone under 1% of its available input, counts
# as missing
MIN_TONE_RATIO = 0.1
MIN_CONVERSION = 0.01

# a product within 60 degrees of quadrature with its cubic reference has no sign to trust
MIN_SIGN_COSINE = 0.5


def dbm(amplitude, resistance):
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def intermod_frequencies(frf1, frf2, flo):
    """IF of each tone and of the third-order products 2 f1 - f2 and 2 f2 - f1."""
    tones = (abs(frf1 - flo), abs(frf2 - flo))
    products = (abs(2 * frf1 - frf2 - flo), abs(2 * frf2 - frf1 - flo))
    frequencies = tones + products
    if min(frequencies) <= 0 or len(set(frequencies)) != len(frequencies):
        raise MeasurementError(
            f"tones at {frf1:g} and {frf2:g} Hz with the LO at {flo:g} Hz do not give four distinct IF lines")
    return tones, products


def check_steps(time, t0, frequencies):
    largest = np.max(np.diff(time)[time[1:] > t0])
    limit = 1 / (STEPS_PER_PERIOD * max(frequencies))
    if largest > limit * (1 + 1e-9):
        raise MeasurementError(
            f"the largest time step in the window is {largest:g} s, more than {limit:g} s")


def measure_intermod(record, frf1, frf2, flo, window, rsource):
    tones, products = intermod_frequencies(frf1, frf2, flo)
    time = record["time"]
    frequencies = (frf1, frf2, flo) + tones + products
    t0, t1 = last_window(time, window, frequencies)
    check_steps(time, t0, frequencies)

    # input tones
    emf = record["emfp"] - record["emfn"]
    available = [tone_amplitude(time, emf, f, t0, t1) / 2 for f in (frf1, frf2)]
    for frequency, amplitude in zip((frf1, frf2), available):
        if amplitude <= MIN_TONE_RATIO * max(available):
            raise MeasurementError(f"the source record holds no tone at {frequency:g} Hz")
    pin = sum(dbm(amplitude, rsource) for amplitude in available) / 2

    # IF tones
    output = record["ifp"] - record["ifn"]
    fundamentals = [tone_amplitude(time, output, f, t0, t1) for f in tones]
    for frequency, amplitude, source in zip(tones, fundamentals, available):
        if amplitude < MIN_CONVERSION * source:
            raise MeasurementError(f"the IF output holds no tone at {frequency:g} Hz")

    # each product against the fundamental beside it, so 2 f1 - f2 against f1
    results = []
    for frequency, fundamental in zip(products, fundamentals):
        im3 = tone_amplitude(time, output, frequency, t0, t1)
        dbc = 20 * math.log10(im3 / fundamental) if im3 > 0 else -math.inf
        if dbc < MIN_IM3_DBC:
            raise MeasurementError(
                f"the IM3 product at {frequency:g} Hz is {dbc:.1f} dBc, under the {MIN_IM3_DBC:g} dBc that can be measured")
        results.append((frequency, dbc, pin - dbc / 2))

    (_, low_dbc, _), (_, high_dbc, _) = sorted(results)
    return {
        "iip3_dbm": min(iip3 for _, _, iip3 in results),
        "pin_dbm": pin,
        "if_mv": sum(fundamentals) / 2 * 1e3,
        "im3_low_dbc": low_dbc,
        "im3_high_dbc": high_dbc,
    }


def signed_phasor(time, output, frequency, t0, t1):
    # a line below zero frequency is the mirror of the one measured at its magnitude
    phasor = tone_phasor(time, output, abs(frequency), t0, t1)
    return phasor if frequency > 0 else phasor.conjugate()


def product_signs(record, frf1, frf2, flo, window):
    """Sign of a3/a1 of a cubic from each IM3 product's phase against that of its fundamentals.

    For y = a1 x + a3 x^3 the product at 2 f1 - f2 is (3/4) a3/a1^3 times p1^2 conj(p2), where p1 and
    p2 are the IF tones' phasors, so the cosine of the angle between the two gives the sign. Both
    tones must sit on one side of the LO.
    """
    intermod_frequencies(frf1, frf2, flo)
    if (frf1 - flo) * (frf2 - flo) <= 0:
        raise MeasurementError("both tones must lie on one side of the LO to give the IM3 phases")
    tones = (frf1 - flo, frf2 - flo)
    products = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    time = record["time"]
    frequencies = (frf1, frf2, flo) + tuple(abs(f) for f in tones + products)
    t0, t1 = last_window(time, window, frequencies)

    output = record["ifp"] - record["ifn"]
    first, second = (signed_phasor(time, output, f, t0, t1) for f in tones)
    references = (first ** 2 * second.conjugate(), second ** 2 * first.conjugate())
    cosines = []
    for frequency, reference in zip(products, references):
        product = signed_phasor(time, output, frequency, t0, t1)
        if abs(product) == 0 or abs(reference) == 0:
            raise MeasurementError(f"the IM3 product at {abs(frequency):g} Hz or its tones are zero")
        cosine = (product * reference.conjugate()).real / abs(product * reference)
        if abs(cosine) < MIN_SIGN_COSINE:
            raise MeasurementError(
                f"the IM3 product at {abs(frequency):g} Hz is {math.degrees(math.acos(cosine)):.0f} degrees "
                "from its cubic reference, too near quadrature for a sign")
        cosines.append(cosine)
    if cosines[0] * cosines[1] < 0:
        raise MeasurementError("the two IM3 products disagree on the sign of the cubic")
    return (1 if cosines[0] > 0 else -1), cosines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="intermod.py", description="two-tone IIP3 from a wrdata record")
    parser.add_argument("--file", help="record to read, default $SIGNOFF_DIR/twotone.txt")
    parser.add_argument("--frf1", type=float, default=2.51e9, help="first RF tone in Hz")
    parser.add_argument("--frf2", type=float, default=2.515e9, help="second RF tone in Hz")
    parser.add_argument("--flo", type=float, default=2.5e9, help="LO in Hz")
    parser.add_argument("--window", type=float, default=WINDOW, help="window at the end of the record in s")
    parser.add_argument("--rsource", type=float, default=100.0, help="differential source resistance in ohm")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        path = record_path(arguments.file, "twotone", "intermod")
        if min(arguments.frf1, arguments.frf2, arguments.flo, arguments.rsource) <= 0:
            raise MeasurementError("frequencies and the source resistance must be positive")
        record = read_record(path, COLUMNS)
        figures = measure_intermod(record, arguments.frf1, arguments.frf2, arguments.flo,
                                   arguments.window, arguments.rsource)
    except MeasurementError as error:
        print(f"intermod: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
