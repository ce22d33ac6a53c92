#!/usr/bin/env python3
"""Double-sideband noise figure estimate from two held-switch .noise points.

ngspice has no periodic noise analysis, so the mixer's noise is estimated from
the linear circuit with the switches held. At the RF frequency the source,
transconductor and switch noise reach the output as the signal does. The loads
and the IF buffer are not translated by the switching, while the signal is
scaled by 2/pi, so their share is taken at the IF frequency and scaled by
(pi/2)**2. The quad outputs are filtered ahead of the IF buffer, so a current
into them reaches the IF output with a transfer h_rf at the RF frequency and
h_if at the IF, and the output share is referred back by (h_rf / h_if)**2:

    F = (S_total(rf) - S_out(rf) + (pi/2)**2 * (h_rf/h_if)**2 * S_out(if)) / S_source(rf)
"""

import argparse
import math
import os
import re
import sys

SOURCE = ("onoise_rsp", "onoise_rsn")
BUFFER_PATTERN = r"\.xifbuf\."
OUTPUTS = {"outp", "outn"}
# where each block that holds the loads sits under the top level of the noise bench, for the
# schematic and the extracted core alike
LOAD_PATHS = {"petfold_core": "xdut.xcore", "petfold_quad": "xdut.xcore.xquad"}
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_values(path):
    """Return {name: value} from a file of 'name = value' lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {text} is not finite")
            values[name] = value
    return values


def read_densities(path):
    """Return {name: V/sqrt(Hz)} from an ngspice 'print all' of a noise plot."""
    values = read_values(path)
    for name, value in values.items():
        if value < 0:
            raise MeasureError(f"{path}: bad density {value} for {name}")
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")
    return values


def read_transfer(path):
    """The ratio h_rf / h_if from the bench's transfer file."""
    values = read_values(path)
    for name in ("h_rf", "h_if"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        if values[name] <= 0:
            raise MeasureError(f"{path}: {name} must be positive")
    return values["h_rf"] / values["h_if"]


def load_pattern(path):
    """A pattern for the noise names of the resistors on OUTP and OUTN, read from the netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    names = []
    block = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                block = fields[1].lower() if len(fields) > 1 else None
            elif keyword == ".ends":
                block = None
            elif block in LOAD_PATHS and keyword.startswith("x"):
                nodes = [field.lower() for field in fields[1:] if "=" not in field]
                if any("res_" in node for node in nodes) and OUTPUTS & set(nodes[:2]):
                    names.append(re.escape(f"{LOAD_PATHS[block]}.{keyword}."))
    if not names:
        raise MeasureError(f"{path}: no resistor on OUTP or OUTN in " + ", ".join(LOAD_PATHS))
    return r"^onoise_r\.(" + "|".join(names) + ")"


def device_totals(values):
    """Keep one entry per device: its total, not the _thermal or .id parts."""
    # resistors come as onoise_r.x1.r2 with _thermal parts, mosfets as onoise.m.x1.m1 with .id parts
    names = [name for name in values
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in "_." and index > len("onoise_")]
        if any(name[:index] in present for index in cuts):
            continue
        totals[name] = values[name]
    if not totals:
        raise MeasureError("no device contributions")
    summed = sum(value ** 2 for value in totals.values())
    total = values["onoise_spectrum"] ** 2
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"device contributions add to {summed:.4g}, the total is {total:.4g}")
    return totals


def output_share(totals, pattern):
    chosen = [value ** 2 for name, value in totals.items() if re.search(pattern, name)]
    if not chosen:
        raise MeasureError("no output-stage device matched " + pattern)
    return sum(chosen)


def noise_factor(rf_values, if_values, pattern, ratio=1.0):
    rf_totals = device_totals(rf_values)
    if_totals = device_totals(if_values)
    for name in SOURCE:
        if name not in rf_totals:
            raise MeasureError(f"no {name} in the rf point")
    source = sum(rf_totals[name] ** 2 for name in SOURCE)
    if source <= 0:
        raise MeasureError("the source makes no noise")
    total_rf = rf_values["onoise_spectrum"] ** 2
    out_rf = output_share(rf_totals, pattern)
    out_if = output_share(if_totals, pattern)
    if out_rf > total_rf * (1 + 1e-9):
        raise MeasureError("output-stage share exceeds the total")
    return (total_rf - out_rf + (math.pi / 2) ** 2 * ratio ** 2 * out_if) / source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--rf", default=os.path.join(folder, "noise_rf.txt"))
    parser.add_argument("--if", dest="if_file", default=os.path.join(folder, "noise_if.txt"))
    parser.add_argument("--netlist", default=os.path.join(folder, "cells.spice"))
    parser.add_argument("--transfer", default=os.path.join(folder, "transfer.txt"))
    args = parser.parse_args(argv)
    try:
        pattern = BUFFER_PATTERN + "|" + load_pattern(args.netlist)
        factor = noise_factor(read_densities(args.rf), read_densities(args.if_file), pattern,
                              read_transfer(args.transfer))
    except MeasureError as error:
        print(f"noisefig: {error}", file=sys.stderr)
        return 2
    print(f"nf_dsb_db = {10 * math.log10(factor):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
