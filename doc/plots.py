import csv
import math
import pathlib
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
DOC = ROOT / "doc"

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
COMPRESSION_CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.4, 4.0)
DPI = 100
FLOOR_DBV = -140


class ResultsError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not finite")
    return value


def read_lines(name):
    path = RESULTS / name
    try:
        lines = [line.rstrip("\n") for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultsError(f"cannot read results/{name}: {error.strerror}")
    if not lines or not lines[0].startswith(("# written by", "# copied by")):
        raise ResultsError(f"results/{name} does not start with the command that wrote it")
    return lines[0], lines[1:]


def netlists(name):
    """The netlists that the record's header names in parentheses, with or without 'netlists: '."""
    first, _ = read_lines(name)
    found = re.search(r"\((?:netlists: )?([^()]*(?:extracted|schematic)[^()]*)\)", first)
    if found is None:
        # records written before the netlists were named in parentheses
        found = re.search(r"(extracted [^()]*schematic)", first)
    if found is None:
        raise ResultsError(f"results/{name} does not say which netlists it ran")
    return found.group(1)


def named_figure(tokens, name, where):
    if name not in tokens:
        raise ResultsError(f"{where} has no {name}")
    index = tokens.index(name)
    if index + 2 >= len(tokens) or tokens[index + 1] != "=":
        raise ResultsError(f"{where} gives no value for {name}")
    return number(tokens[index + 2], where)


# readers

def read_compression():
    _, lines = read_lines("compression.txt")
    curves = {}
    for number_of_line, line in enumerate(lines, start=2):
        where = f"results/compression.txt line {number_of_line}"
        tokens = line.split()
        if "prf_dbm" not in tokens or tokens[tokens.index("prf_dbm") + 1:][:1] != ["gain_db"]:
            raise ResultsError(f"{where} has no prf_dbm gain_db table")
        pairs = tokens[tokens.index("prf_dbm") + 2:]
        if len(pairs) < 6 or len(pairs) % 2:
            raise ResultsError(f"{where} has an incomplete prf_dbm gain_db table")
        points = [(number(pairs[i], where), number(pairs[i + 1], where)) for i in range(0, len(pairs), 2)]
        p1db = named_figure(tokens, "p1db_in_dbm", where) if "p1db_in_dbm" in tokens else None
        curves[tokens[0]] = (sorted(points), p1db)
    missing = [corner for corner in COMPRESSION_CORNERS if corner not in curves]
    if missing:
        raise ResultsError(f"results/compression.txt has no line for {', '.join(missing)}")
    return curves


def read_values():
    first, lines = read_lines("signoff_petfold.csv")
    rows = list(csv.reader(lines))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise ResultsError("results/signoff_petfold.csv has no row,where,value,unit header")
    values = {}
    for number_of_line, row in enumerate(rows[1:], start=3):
        if len(row) != len(rows[0]):
            raise ResultsError(f"results/signoff_petfold.csv line {number_of_line} has {len(row)} fields")
        where = f"results/signoff_petfold.csv line {number_of_line}"
        values.setdefault(row[0], []).append((row[1], number(row[2], where)))
    return first, values


def by_corner(values, row):
    figures = {}
    for where, value in values.get(row, []):
        if where in CORNERS:
            figures[where] = value
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise ResultsError(f"results/signoff_petfold.csv has no {row} at {', '.join(missing)}")
    return figures


def read_limits():
    try:
        with open(ROOT / "signoff" / "petfold.limits.toml", "rb") as handle:
            locked = tomllib.load(handle)
        with open(ROOT / "signoff" / "petfold.toml", "rb") as handle:
            own = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read the limits: {error}")
    rows = {spec["name"]: spec for spec in locked.get("spec", []) + own.get("spec", [])}
    try:
        limits = {name: rows[name]["min"] for name in ("gain_typ", "gain", "iip3", "iip3_transistor")}
        limits["offset"] = rows["offset"]["max"]
    except KeyError as error:
        raise ResultsError(f"the limits have no bound for row {error}")
    return limits


def read_model():
    if not (RESULTS / "model.txt").exists():
        return None
    _, lines = read_lines("model.txt")
    header = lines[0].split() if lines else []
    wanted = {"gain": "model_gain_db", "iip3": "iip3_dbm"}
    if not header or header[0] != "corner" or any(name not in header for name in wanted.values()):
        raise ResultsError("results/model.txt has no header with corner, model_gain_db and iip3_dbm")
    model = {row: {} for row in wanted}
    for number_of_line, line in enumerate(lines[1:], start=3):
        fields = line.split()
        where = f"results/model.txt line {number_of_line}"
        if len(fields) != len(header):
            raise ResultsError(f"{where} has {len(fields)} fields, the header has {len(header)}")
        for row, name in wanted.items():
            model[row][fields[0]] = number(fields[header.index(name)], where)
    missing = [corner for corner in CORNERS if corner not in model["gain"]]
    if missing:
        raise ResultsError(f"results/model.txt has no line for {', '.join(missing)}")
    return model


def read_spectrum():
    _, lines = read_lines("twotone_spectrum_tt.txt")
    header = lines[0].split() if lines else []
    if header != ["if_mhz", "transistor_dbv", "model_dbv"]:
        raise ResultsError("results/twotone_spectrum_tt.txt has no if_mhz transistor_dbv model_dbv header")
    rows = []
    for number_of_line, line in enumerate(lines[1:], start=3):
        fields = line.split()
        where = f"results/twotone_spectrum_tt.txt line {number_of_line}"
        if len(fields) != 3:
            raise ResultsError(f"{where} has {len(fields)} fields, not 3")
        rows.append(tuple(number(field, where) for field in fields))
    if len(rows) < 4:
        raise ResultsError(f"results/twotone_spectrum_tt.txt has {len(rows)} lines of spectrum")
    return rows


def read_seeds():
    _, lines = read_lines("offset_seeds.txt")
    if not lines or lines[0].split() != ["seed", "offset_mv"]:
        raise ResultsError("results/offset_seeds.txt has no seed offset_mv header")
    offsets = []
    summary = {}
    for number_of_line, line in enumerate(lines[1:], start=3):
        where = f"results/offset_seeds.txt line {number_of_line}"
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            summary[fields[0]] = number(fields[2], where)
        elif len(fields) == 2:
            seed, value = fields
            if not seed.isdigit() or int(seed) != len(offsets) + 1:
                raise ResultsError(f"{where} gives seed {seed}, not {len(offsets) + 1}")
            offsets.append(number(value, where))
        else:
            raise ResultsError(f"{where} is neither a seed nor a figure: {line!r}")
    for name in ("mean", "sigma", "worst"):
        if name not in summary:
            raise ResultsError(f"results/offset_seeds.txt has no {name}")
    if len(offsets) < 30:
        raise ResultsError(f"results/offset_seeds.txt has {len(offsets)} seeds")
    return offsets, summary


# plots

def figure(footnote):
    plot = plt.figure(figsize=SIZE, dpi=DPI)
    lines = [textwrap.fill(line, 125) for line in footnote.splitlines()]
    plot.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom")
    return plot


def save(plot, name):
    plot.savefig(DOC / name, dpi=DPI)
    plt.close(plot)
    print(f"doc/{name}")


def plot_compression():
    curves = read_compression()
    plot = figure("Drawn by doc/plots.py from results/compression.txt (make compression): "
                  f"gain bench, {netlists('compression.txt')}.")
    axes = plot.add_axes([0.12, 0.19, 0.84, 0.71])
    for corner in COMPRESSION_CORNERS:
        points, p1db = curves[corner]
        label = corner if p1db is None else f"{corner}, P1dB {p1db:.1f} dBm"
        line, = axes.plot([p for p, _ in points], [g for _, g in points], marker="o", markersize=3,
                          label=label)
        if p1db is not None:
            axes.plot([p1db], [points[0][1] - 1], marker="x", markersize=8, color=line.get_color())
    axes.set_xlabel("available RF power, dBm")
    axes.set_ylabel("conversion gain, dB")
    axes.set_title("Conversion gain against RF level (x: input 1 dB point)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(plot, "gain_compression.png")


def plot_corners():
    first, values = read_values()
    limits = read_limits()
    gain = by_corner(values, "gain")
    iip3 = by_corner(values, "iip3_transistor")
    model = read_model()

    note = "model figures not recorded yet" if model is None else "model from results/model.txt"
    plot = figure(f"Drawn by doc/plots.py from results/signoff_petfold.csv, {first.split('written by ')[-1]}.\n"
                  f"Transistors: {netlists('signoff_petfold.csv')}; {note}.")
    positions = range(len(CORNERS))
    for index, (title, figures, unit, row) in enumerate(
            (("Conversion gain", gain, "dB", "gain"), ("IIP3, two tones", iip3, "dBm", "iip3"))):
        axes = plot.add_axes([0.08 + 0.5 * index, 0.2, 0.4, 0.66])
        axes.plot(positions, [figures[c] for c in CORNERS], "o", label="transistors")
        if model is not None:
            axes.plot(positions, [model[row][c] for c in CORNERS], "s", fillstyle="none", label="model")
        axes.axhline(limits[row], color="tab:red", linestyle="--", linewidth=1, label="limit")
        if row == "gain":
            axes.plot([-0.3, 0.3], [limits["gain_typ"]] * 2, color="tab:red", linewidth=1.5)
            axes.annotate("tt limit", (0.3, limits["gain_typ"]), fontsize=7, color="tab:red",
                          xytext=(3, -3), textcoords="offset points")
        axes.set_xticks(list(positions), CORNERS, fontsize=8)
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
        low = min(limits[row], min(figures.values())) - 2
        high = max(figures.values()) + 2
        axes.set_ylim(low, high)
        axes.legend(fontsize=7, loc="lower right")
    plot.suptitle("Gain and IIP3 by corner", fontsize=11)
    save(plot, "corners.png")


def plot_spectrum():
    rows = read_spectrum()
    plot = figure("Drawn by doc/plots.py from results/twotone_spectrum_tt.txt (make twotone-spectrum).\n"
                  f"Two tones of -25 dBm at 2.51 and 2.515 GHz at tt ({netlists('twotone_spectrum_tt.txt')}); "
                  f"a missing bar lies below {FLOOR_DBV} dBV.")
    axes = plot.add_axes([0.12, 0.19, 0.84, 0.71])
    frequencies = [row[0] for row in rows]
    for offset, column, label in ((-0.8, 1, "transistors"), (0.8, 2, "model")):
        heights = [max(row[column], FLOOR_DBV) for row in rows]
        axes.bar([f + offset for f in frequencies], [h - FLOOR_DBV for h in heights], width=1.5,
                 bottom=FLOOR_DBV, label=label)
    axes.set_xticks(frequencies)
    axes.set_xlim(0, frequencies[-1] + 5)
    axes.set_ylim(FLOOR_DBV, 0)
    axes.set_xlabel("IF, MHz")
    axes.set_ylabel("IFP - IFN amplitude, dBV")
    axes.set_title("Two-tone IF spectrum at tt, model against transistors")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    save(plot, "twotone_spectrum.png")


def plot_offset():
    offsets, summary = read_seeds()
    plot = figure("Drawn by doc/plots.py from results/offset_seeds.txt (make offset-seeds): "
                  f"offset bench at tt, {netlists('offset_seeds.txt')}.")
    axes = plot.add_axes([0.12, 0.19, 0.84, 0.71])
    axes.hist(offsets, bins=30, color="tab:blue", edgecolor="white")
    axes.set_xlabel("differential IF offset, mV")
    axes.set_ylabel("seeds")
    axes.set_title(f"IF offset over {len(offsets)} mismatch seeds")
    limit = read_limits()["offset"]
    axes.text(0.02, 0.95, f"mean {summary['mean']:.2f} mV\nsigma {summary['sigma']:.2f} mV\n"
              f"worst {summary['worst']:.2f} mV\nlimit: sigma of 30 seeds\nat most {limit:g} mV",
              transform=axes.transAxes, va="top", fontsize=8)
    axes.grid(alpha=0.3)
    save(plot, "offset_histogram.png")


def main():
    failed = []
    for draw in (plot_compression, plot_corners, plot_spectrum, plot_offset):
        try:
            draw()
        except ResultsError as error:
            print(f"plots: {error}, so {draw.__name__[5:]} is not drawn", file=sys.stderr)
            failed.append(draw)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
