import argparse
import math
import os
import sys

from spectrum import MeasurementError


def read_figure(path, name):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    values = []
    for line in lines:
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path} gives {name} as {fields[1].strip()!r}")
            if not math.isfinite(value):
                raise MeasurementError(f"{path} gives a non-finite {name}")
            values.append(value)
    if len(values) != 1:
        raise MeasurementError(f"{path} gives {name} {len(values)} times, not once")
    return values[0]


def collect(folder, prefix, samples, name):
    # signoff seeds sample n with n, and names its folder CORNER_sample_N, with any swept
    # parameters between the two (tt_loamp_1.0_sample_N)
    values = []
    for seed in range(1, samples + 1):
        path = os.path.join(folder, f"{prefix}_sample_{seed}", "post.log")
        values.append((seed, read_figure(path, name)))
    return values


WORST = {
    "magnitude": lambda value: abs(value),
    "least": lambda value: -value,
    "greatest": lambda value: value,
}


def statistics(values, worst="magnitude"):
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} samples give no sigma")
    numbers = [value for _, value in values]
    mean = sum(numbers) / len(numbers)
    # n - 1, as the sigma rows of signoff
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    worst_seed, worst_value = max(values, key=lambda item: WORST[worst](item[1]))
    return mean, sigma, worst_value, worst_seed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="seeds.py", description="one figure of every mismatch sample of a signoff sim run")
    parser.add_argument("folder", help="the bench's folder, for example build/offset_seeds/spec/offset")
    parser.add_argument("samples", type=int)
    parser.add_argument("--figure", default="offset_mv")
    parser.add_argument("--prefix", default="tt", help="the run folders' names before _sample_N")
    parser.add_argument("--worst", choices=sorted(WORST), default="magnitude",
                        help="the sample that counts as worst")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        values = collect(arguments.folder, arguments.prefix, arguments.samples, arguments.figure)
        mean, sigma, worst, worst_seed = statistics(values, arguments.worst)
    except MeasurementError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1

    print(f"seed {arguments.figure}")
    for seed, value in values:
        print(f"{seed} {value:.6g}")
    print(f"mean = {mean:.6g}")
    print(f"sigma = {sigma:.6g}")
    print(f"worst = {worst:.6g}")
    print(f"worst_seed = {worst_seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
