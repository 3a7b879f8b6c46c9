#!/usr/bin/env python3
"""wide_space.py GDS [GDS ...]: the kit's wide-line space rules on the drawn blocks.

The rules (SG13G2, the kit's KLayout deck's rule_decks/beol/5_16_metal1.drc and 5_17_metaln.drc):
  M1.e  Metal1 lines: least space 0.22 um where at least one line is wider than 0.3 um and they run side
        by side over more than 1.0 um
  M1.f  the same, 0.6 um beside a line wider than 10 um over more than 10 um
  Mn.e  Metal2 .. Metal5: 0.24 um beside a line wider than 0.39 um over more than 1.0 um
  Mn.f  Metal2 .. Metal5: 0.6 um beside a line wider than 10 um over more than 10 um
The values are read from the kit's rule file (rule_decks/sg13g2_tech_default.json: M1_e, M1_e_w,
M1_e_cr, ...), never typed here.

Why this exists: signoff's drc runs the kit's deck, which checks each of these rules as
metal.sep(wide, space, projection_limits(run, nil)), where wide is the metal sized in and out by half the
width. KLayout's checks are shielded by default, and the metal's own edge lies on the wide part's, so a
pair of lines that are both wide is not reported (docs/failures/rotator-layout-wide-metal2-space.md: two
1 um Metal2 lines 0.215 um apart pass the kit's run_drc.py; a 1 um and a 0.3 um line at the same space fail
it). This script makes the same comparison unshielded, so that every pair counts.

Output: for each layout and rule the number of places, then each place as the centre of the gap (x, y in
the top cell's um); the last line is "wide_space: N places in M layouts". Exit 0 when there are none, 1 when
there are any, 2 on an error: no GDS given, a GDS missing or unreadable, a layout without exactly one top
cell, or a rule value missing from the kit's file.
"""
import json
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("wide_space: the klayout module is not importable from this Python (%s)" % sys.executable)

# the kit's layer map (libs.tech/klayout/tech/sg13g2.map): drawing purpose of Metal1 .. Metal5
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)]


def fail(msg):
    print("wide_space: " + msg, file=sys.stderr)
    sys.exit(2)


def rules():
    """[(rule, layer name, layer number, space, width, run)] from the kit's rule file."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    path = os.path.join(kit, "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    try:
        with open(path) as f:
            values = json.load(f)
    except (OSError, ValueError) as e:
        fail("the kit's rule file cannot be read: %s" % e)
    values = values.get("drc_rules", values)
    out = []
    for name, number in METALS:
        key = "M1" if name == "Metal1" else "Mn"
        for r in ("e", "f"):
            try:
                space, width, run = (float(values["%s_%s%s" % (key, r, s)]) for s in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError):
                fail("the kit's rule file has no value for %s.%s (%s_%s, _w, _cr)" % (key, r, key, r))
            out.append(("M%s.%s" % (name[-1], r), name, number, space, width, run))
    return out


def places(path, table):
    """{rule: sorted [(x, y)]} for one GDS."""
    if not os.path.isfile(path):
        fail("%s: no such file" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        fail("%s: not a readable layout (%s)" % (path, str(e).splitlines()[0]))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        fail("%s: %d top cells, not one" % (path, len(tops)))
    top, dbu, found, metals = tops[0], ly.dbu, {}, {}
    for rule, _, number, space, width, run in table:
        if number not in metals:                      # each metal read and merged once, for its two rules
            metals[number] = db.Region(top.begin_shapes_rec(ly.layer(number, 0)))
            metals[number].merge()
        metal = metals[number]
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)         # the parts of lines wider than the width
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Region.Projection, None,
                                       int(round((run + 0.001) / dbu)), None, False)   # unshielded
        # each pair of wide lines is found twice (either line as the wide one): one place for each gap
        centres = {(round(ep.bbox().center().x * dbu, 4), round(ep.bbox().center().y * dbu, 4))
                   for ep in pairs.each()}
        found[rule] = sorted(centres)
    return top.name, found


def main(argv):
    if not argv or any(a.startswith("-") for a in argv):
        print("usage: wide_space.py GDS [GDS ...]", file=sys.stderr)
        sys.exit(2)
    table, total = rules(), 0
    for path in argv:
        name, found = places(path, table)
        print("%s (top cell %s)" % (path, name))
        for rule, layer, _, space, width, run in table:
            p = found[rule]
            total += len(p)
            line = "  %-5s %s: %g um beside a line wider than %g um over more than %g um: %d places" % (
                rule, layer, space, width, run, len(p))
            print(line + ("" if not p else ": " + " ".join("(%g, %g)" % xy for xy in p)))
    print("wide_space: %d places in %d layouts" % (total, len(argv)))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
