# Every tool that signoff starts leaves NAME.log.cmd as it starts and NAME.log as it runs, so the
# time between the two files is the run's own. A command bench's simulations are counted from the
# run.sp beside each run.log, and a fault's nested signoff run by the tools below it.

import collections
import pathlib
import sys


class RunTimeError(Exception):
    pass


def group(parts):
    """Configuration and item of a run from its path below the root."""
    if len(parts) < 2:
        raise RunTimeError(f"{'/'.join(parts)} is not inside a configuration's folder")
    config, rest = parts[0], parts[1:]
    if rest[0] == "faults" and len(rest) > 1:
        return config, f"fault {rest[1]}"
    if rest[0] == "spec" and len(rest) > 1:
        return config, f"bench {rest[1]}"
    if rest[0] == "cells" and len(rest) > 1:
        return config, f"layout {rest[1]}"
    return config, rest[0]


def seconds(start, end):
    if not end.is_file():
        raise RunTimeError(f"{start} has no {end.name} beside it")
    value = end.stat().st_mtime - start.stat().st_mtime
    if value < 0:
        raise RunTimeError(f"{end} is older than {start}")
    return value


def runs(root):
    for start in sorted(root.rglob("*.log.cmd")):
        command = start.read_text(errors="replace")
        if "signoff run" in command:
            continue
        end = start.with_name(start.name[:-len(".cmd")])
        inner = sorted(start.parent.glob("*/run.sp")) if start.name == "command.log.cmd" else []
        if inner:
            for deck in inner:
                yield deck.relative_to(root).parts, seconds(deck, deck.with_name("run.log"))
        else:
            yield start.relative_to(root).parts, seconds(start, end)


def table(root):
    root = pathlib.Path(root)
    if not root.is_dir():
        raise RunTimeError(f"{root} is not a folder")
    totals = collections.defaultdict(lambda: [0, 0.0])
    for parts, value in runs(root):
        entry = totals[group(parts)]
        entry[0] += 1
        entry[1] += value
    if not totals:
        raise RunTimeError(f"{root} holds no tool run")
    return totals


def main(arguments):
    if len(arguments) != 1:
        print("usage: runtimes.py FOLDER", file=sys.stderr)
        return 2
    try:
        totals = table(arguments[0])
    except (RunTimeError, OSError) as error:
        print(f"runtimes.py: {error}", file=sys.stderr)
        return 1
    whole = sum(value for _, value in totals.values())
    print(f"{'configuration':14} {'item':32} {'runs':>5} {'seconds':>9} {'share':>7}")
    for (config, item), (count, value) in sorted(totals.items(), key=lambda entry: -entry[1][1]):
        print(f"{config:14} {item:32} {count:5d} {value:9.0f} {100 * value / whole:6.1f}%")
    print(f"single-threaded run time = {whole / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
