#!/usr/bin/env python3
"""Tests of tools/wide_space.py on layouts with known answers, written at run time into
build/tests/wide_space/ (one GDS a case, never committed). Closes with "N passed, N failed"."""
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOL = os.path.join(ROOT, "tools/wide_space.py")
OUT = os.path.join(ROOT, "build/tests/wide_space")
LAYER = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}
passed = failed = 0


def gds(name, boxes, tops=1):
    """A layout of one top cell (or more) holding boxes [(metal, x1, y1, x2, y2)] in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = [ly.create_cell("%s_%d" % (name, k)) for k in range(tops)]
    for metal, x1, y1, x2, y2 in boxes:
        cells[0].shapes(ly.layer(LAYER[metal], 0)).insert(
            db.Box(*(int(round(v * 1000)) for v in (x1, y1, x2, y2))))
    path = os.path.join(OUT, name + ".gds")
    ly.write(path)
    return path


def run(*args, env=None):
    p = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True, env=env)
    return p.returncode, p.stdout, p.stderr


def places(out, rule):
    """The count and the places printed for a rule (the first layout's)."""
    for line in out.splitlines():
        if line.strip().startswith(rule + " "):
            head, _, tail = line.partition(" places")
            n = int(head.rsplit(":", 1)[1])
            xy = [tuple(float(v) for v in t.strip("() ").split(",")) for t in tail.lstrip(": ").split(") (") if t]
            return n, xy
    raise ValueError("no line for " + rule)


def check(name, cond, detail=""):
    global passed, failed
    if cond:
        passed += 1
        print("PASS %s" % name)
    else:
        failed += 1
        print("FAIL %s %s" % (name, detail))


def case(name, boxes, rule, count, at=None):
    """One layout: rule must report count places (at: the one place expected, within 1 nm), every other
    rule none; the exit status is 1 when any place is reported, else 0."""
    rc, out, err = run(gds(name, boxes))
    try:
        n, xy = places(out, rule)
        others = sum(places(out, r)[0] for r in ("M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e",
                                                 "M4.f", "M5.e", "M5.f") if r != rule)
    except ValueError as e:
        check(name, False, "(%s; stderr: %s)" % (e, err.strip()))
        return
    ok = n == count and others == 0 and rc == (1 if count else 0)
    if ok and at is not None:
        ok = len(xy) == 1 and abs(xy[0][0] - at[0]) < 0.001 and abs(xy[0][1] - at[1]) < 0.001
    check(name, ok, "(rc %d, %s %d places %s, others %d)" % (rc, rule, n, xy, others))


def main():
    os.makedirs(OUT, exist_ok=True)
    # two wide Metal2 lines (1 um) 0.215 um apart over 2 um: one place, at the gap's centre
    case("m2_both_wide", [("M2", 0, 0, 2, 1), ("M2", 0, 1.215, 2, 2.215)], "M2.e", 1, (1, 1.1075))
    # a wide and a narrow (0.3 um) line, in both orders (the wide one below, then above)
    case("m2_wide_below", [("M2", 0, 0, 2, 1), ("M2", 0, 1.215, 2, 1.515)], "M2.e", 1, (1, 1.1075))
    case("m2_wide_above", [("M2", 0, 0, 2, 0.3), ("M2", 0, 0.515, 2, 1.515)], "M2.e", 1, (1, 0.4075))
    # the same pair turned 90 degrees: the place's x and y must not swap
    case("m2_turned", [("M2", 0, 0, 1, 2), ("M2", 1.215, 0, 2.215, 2)], "M2.e", 1, (1.1075, 1))
    # the npn13G2's emitter box (1.85 x 1.555 um) and a collector strap 0.215 um above it
    case("m2_npn_strap", [("M2", -0.925, -0.785, 0.925, 0.77), ("M2", -0.925, 0.985, 0.925, 1.63)], "M2.e",
         1, (0, 0.8775))
    # at the rule's 0.24 um, and at 0.30 um (a doubled space would flag it): none
    case("m2_at_rule", [("M2", 0, 0, 2, 1), ("M2", 0, 1.24, 2, 2.24)], "M2.e", 0)
    case("m2_at_030", [("M2", 0, 0, 2, 1), ("M2", 0, 1.3, 2, 2.3)], "M2.e", 0)
    # lines of 0.3 um (a halved width would count them wide) and of exactly 0.39 um (not wider): none
    case("m2_narrow_pair", [("M2", 0, 0, 2, 0.3), ("M2", 0, 0.515, 2, 0.815)], "M2.e", 0)
    case("m2_at_width", [("M2", 0, 0, 2, 0.39), ("M2", 0, 0.605, 2, 0.995)], "M2.e", 0)
    # lines of 0.5 um (a doubled width would not count them wide): one place
    case("m2_half_um_pair", [("M2", 0, 0, 2, 0.5), ("M2", 0, 0.715, 2, 1.215)], "M2.e", 1, (1, 0.6075))
    # side by side over 0.9 um (not more than 1 um): none; over 1.1 um: one
    case("m2_run_short", [("M2", 0, 0, 0.9, 1), ("M2", 0, 1.215, 0.9, 2.215)], "M2.e", 0)
    case("m2_run_long", [("M2", 0, 0, 1.1, 1), ("M2", 0, 1.215, 1.1, 2.215)], "M2.e", 1, (0.55, 1.1075))
    # a notch of one polygon: a wide arm and a narrow arm 0.215 um apart, joined at the right: one place
    case("m2_notch", [("M2", 0, 0, 2, 1), ("M2", 0, 1.215, 2, 1.515), ("M2", 2, 0, 2.5, 1.515)], "M2.e", 1,
         (1, 1.1075))
    # one polygon (a wide line and a line that leaves it): no space, none
    case("m2_one_polygon", [("M2", 0, 0, 2, 1), ("M2", 2, -5, 3, 5)], "M2.e", 0)
    # Metal1: 0.22 um beside a line wider than 0.3 um: a 0.31 um line at 0.21 um flags, at 0.22 um not
    case("m1_e", [("M1", 0, 0, 2, 0.31), ("M1", 0, 0.52, 2, 0.72)], "M1.e", 1, (1, 0.415))
    case("m1_at_rule", [("M1", 0, 0, 2, 0.31), ("M1", 0, 0.53, 2, 0.73)], "M1.e", 0)
    # each upper metal on its own layer
    for m in ("M3", "M4", "M5"):
        case(m.lower() + "_both_wide", [(m, 0, 0, 2, 1), (m, 0, 1.215, 2, 2.215)], m + ".e", 1, (1, 1.1075))
    # the .f rule: two 11 um lines 0.5 um apart over 12 um (clear of .e's 0.24 um)
    case("m2_f", [("M2", 0, 0, 12, 11), ("M2", 0, 11.5, 12, 22.5)], "M2.f", 1, (6, 11.25))
    case("m1_f", [("M1", 0, 0, 12, 11), ("M1", 0, 11.5, 12, 22.5)], "M1.f", 1, (6, 11.25))

    # inputs that must fail (exit 2, no closing line)
    rc, out, err = run(os.path.join(OUT, "no_such_file.gds"))
    check("missing_gds", rc == 2 and "places in" not in out, "(rc %d)" % rc)
    garbled = os.path.join(OUT, "garbled.gds")
    with open(garbled, "w") as f:
        f.write("this is not a layout\n")
    rc, out, err = run(garbled)
    check("garbled_gds", rc == 2 and "places in" not in out, "(rc %d)" % rc)
    truncated = os.path.join(OUT, "truncated.gds")
    with open(gds("whole", [("M2", 0, 0, 2, 1)]), "rb") as f:
        data = f.read()
    with open(truncated, "wb") as f:
        f.write(data[: len(data) // 2])
    rc, out, err = run(truncated)
    check("truncated_gds", rc == 2 and "places in" not in out, "(rc %d)" % rc)
    rc, out, err = run(gds("two_tops", [("M2", 0, 0, 2, 1)], tops=2))
    check("two_top_cells", rc == 2 and "places in" not in out, "(rc %d)" % rc)
    rc, out, err = run()
    check("no_argument", rc == 2, "(rc %d)" % rc)
    env = dict(os.environ, PDK_ROOT=os.path.join(OUT, "nokit"))
    rc, out, err = run(gds("kitless", [("M2", 0, 0, 2, 1)]), env=env)
    check("no_rule_file", rc == 2 and "places in" not in out, "(rc %d)" % rc)
    # two layouts: the closing line adds up both
    rc, out, err = run(os.path.join(OUT, "m2_both_wide.gds"), os.path.join(OUT, "m2_turned.gds"))
    check("two_layouts", rc == 1 and out.strip().endswith("wide_space: 2 places in 2 layouts"), "(rc %d)" % rc)
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
