import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# records in tests/cases that every reader of a gain record must refuse, with the words it says
GARBLED_RECORDS = [
    ("empty.txt", "empty"),
    ("header_only.txt", "points"),
    ("no_header.txt", "header"),
    ("missing_column.txt", "lacks column emfn"),
    ("non_numeric.txt", "non-numeric"),
    ("nan_field.txt", "non-finite"),
    ("ragged_row.txt", "fields"),
]


def run_script(script, *arguments, env=None):
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
