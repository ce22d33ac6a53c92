"""Checks rule licon.15 of the kit in drawn blocks: npc (95/20) encloses every poly contact, licon
(66/44) over poly (66/20), by at least 0.1 um, euclidean.

    $PYTHON_EXE layout/licon15.py BLOCK.gds [BLOCK.gds ...]

The sign-off DRC does not see this rule: its KLayout deck checks npc around poly contacts only
inside areaid:core (licon.6), and Magic's rules drop drawn npc when reading GDS and assume npc
made around each contact. This script stands in for that one rule and no other.

Prints one line per file and one per short enclosure, and exits 1 when any enclosure is short,
when a poly contact lies outside npc, or when a file can't be read, has other than one top cell or
holds no poly contact."""

import sys

import klayout.db as db

ENCLOSURE_UM = 0.1
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)


def layer(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def check(path):
    """Returns the problems found in one GDS file, each a line of text, and the count of poly
    contacts checked."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"can't read: {str(error).splitlines()[0]}"], 0
    tops = layout.top_cells()
    if len(tops) != 1:
        return [f"has {len(tops)} top cells, where one is needed"], 0
    top = tops[0]
    contacts = layer(layout, top, LICON) & layer(layout, top, POLY)
    contacts.merge()
    if contacts.is_empty():
        return ["holds no poly contact (licon over poly), so nothing was checked"], 0
    npc = layer(layout, top, NPC)
    npc.merge()
    distance = round(ENCLOSURE_UM / layout.dbu)
    problems = []
    for pair in npc.enclosing_check(contacts, distance, False, db.Metrics.Euclidian).each():
        box = pair.bbox().to_dtype(layout.dbu)
        problems.append(f"npc encloses a poly contact by {pair.distance() * layout.dbu:.3f} um, under "
                        f"{ENCLOSURE_UM} um, at ({box.center().x:.3f}, {box.center().y:.3f})")
    for polygon in (contacts - npc).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        problems.append(f"poly contact not covered by npc at ({box.center().x:.3f}, {box.center().y:.3f})")
    return problems, contacts.count()


def main(paths):
    if not paths:
        print("usage: licon15.py BLOCK.gds [BLOCK.gds ...]", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        problems, checked = check(path)
        verdict = "FAIL" if problems else "PASS"
        print(f"{verdict} licon.15 {path}: {checked} poly contacts checked, {len(problems)} problems")
        for problem in problems:
            print(f"  {problem}")
        if problems:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
