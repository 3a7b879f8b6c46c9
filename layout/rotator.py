#!/usr/bin/env python3
"""rotator.py OUT.gds: the drawn phase rotator (circuits/rotator.sp), from the kit's own cells.

Run with $PYTHON_EXE (it has the klayout module); `make layout` writes build/layout/rotator.gds. Every device
is a kit cell: npn13G2 from the kit's sg13g2_pr.gds (the cell that the DRC deck accepts), and nmos, pmos,
rppd, rhigh, cmim, ptap1 and ntap1 from the kit's PCell library SG13_dev. The script places them at
hand-chosen coordinates and draws the wires as straight rectangles with single vias. Units: um.
The devices' sizes are those of circuits/rotator.sp, whose header gives their reasons; the layout adds the
substrate ties (a ptap1 under each unit's vss rail and five along the top area's), the n-well ties (an
ntap1 on each NOR gate's and inverter's well) and the wires. The pair column has no tie of its own: its
npn13G2 sit 1 to 23 um from the nearest ptap1 (the array's first column's, the top area's).

Floorplan (x to the right, y up; not to scale)

   y 156  ====================== vss (Metal5: the MIM bottom plates) ==========================
          [ Ci_n 8.2x8.2 ] [ Ci_p 8.2x8.2 ]  [ Cc 13x13 (vcas) ]
   y 139  ---- vcc (Metal2) ----      (TopMetal1 taps down to outn / outp / vcas)
          Qd  [Rln]  Rc2 Rc1  [Rlp]            loads rppd 4x5.5, divider rhigh, diode npn
   y 128  ===== vss (Metal1) ===========================================================
          | pair column |inv| unit 0 | unit 1 | ... | unit 7 |  vb vss vdd buses
   row 7  | Qc          |sb3| NOR npn| ...                     (B3: ph3 crossed)
          | Qa  Qb      |   |  rppd  |
   ...    |  ...        |   |        |                         rows 0..7 = A0 A1 A2 A3 B0 B1 B2 B3
   row 0  | Qc          |sa0| units of pair A0 (t_j lines, Metal3, up every column)
          | Qa  Qb      |   |
   y 0    ========================================================================
   y -16  |             |   | inv t0 | inv t1 | ...            the thermometer inverters (t_j -> t_j_n)
          ph lines (Metal3) enter at the bottom; t0..t7 enter at the bottom

 Pair column (centre c = 8): in each row the pair Qa (left, base on the phase line's p side) and Qb (right,
 n side) at y 4, their cascode Qc above at y 11.5. Vertical lines over the column, each the whole column's
 height, so that every phase line has the same length and crosses the same rows:
   Metal3: vcas at c; the pair node of each row (Qa/Qb emitters to Qc's collector) on two short lines at
           c -+ 0.6; ph0 at c -+ 1.2, ph1 at c -+ 2.2, ph2 at c -+ 3.2, ph3 at c -+ 4.2 (p left, n right;
           1 um apart, so that a line's coupling to its neighbours stays a small part of its load)
   Metal4: outn at c - 5, outp at c + 5 (the collector bars drawn on to them in Metal1)
 Symmetry, and how it is kept:
   - each phase line pair, the pair node's two lines and the two summing lines sit mirrored about c, and Qa
     and Qb are mirrored about c, so a pair's two base stubs (Metal2, base bar to line) have equal length;
   - a straight pair (outp in phase with the p side) drops each collector onto the nearer summing line; a
     crossed pair takes Qa's collector to outp and Qb's to outn on two Metal2 stubs of 9.7 um, 0.57 um apart
     in y; the lower stub runs nearer the pair node, and it is Qa's in A2 and B2 and Qb's in A3 and B3, so
     outp and outn see the same stubs;
   - each row's pt line (Metal2) starts at c - 5.6, so that outn crosses it as outp does;
   - the diode's line (dk) leaves above the summing lines' ends, so it crosses neither;
   - the loads and the interpolation capacitors are mirrored about c.
   Extracted (signoff extract, Magic, capacitance only): outp 26.9 fF, outn 26.7 fF; ph0p/n 20.67/20.68,
   ph1 17.05/17.06, ph2 17.09/17.10, ph3 15.61/15.60 fF (the inner lines see the pair node's lines).

 Unit (64 of them, 13 um x 16 um, one per pair and thermometer slot): the NOR gate at the left (PMOS in
 series, 2u/0.13u, on a shared n-well tied to vdd; NMOS in parallel, 0.3u/0.13u), the unit npn13G2 at
 x 9, its rppd emitter resistor (1u x 7.515u) turned on its side under it. Row lines: Metal1 vss (y 0..1)
 and vdd (12.4..13.4); Metal2 sel_n (3.95..4.25), vb (9.45..9.75) and the pair's tail pt (11.0..11.6).
 Columns: Metal3 t_j (x 1.55..1.85) and t_j_n (2.75..3.05) pass through every row; the w gate of an A row
 reaches t_j, of a B row t_j_n. The unit's emitter drops to its resistor and its collector rises to pt on
 Metal3 at x 9.
"""
import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/rotator.py: PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0), "V1": (19, 0),
          "V2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
          "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2)}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("rotator")
li = {k: ly.layer(*v) for k, v in LAYERS.items()}
pin = {k: ly.layer(*v) for k, v in PIN.items()}


def um(v):
    return int(round(v * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(li[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y, w=0.2, h=0.2):
    """A port: a pin shape and its text on the metal's pin purpose, over drawn metal."""
    top.shapes(pin[layer]).insert(pya.Box(um(x - w / 2), um(y - h / 2), um(x + w / 2), um(y + h / 2)))
    top.shapes(pin[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via(n, x, y, lo=(0.4, 0.4), hi=(0.4, 0.4)):
    """Via n (1: Metal1-2, 2: Metal2-3, 3: Metal3-4, 4: Metal4-5) at (x, y), 0.19 um square, with landing
    pads (w, h) on the metal below and above: 0.4 x 0.4 by default, which meets the 0.144 um2 least area of
    Metal2 to Metal5 where the pad stands alone."""
    rect("V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer, (w, h) in (("M%d" % n, lo), ("M%d" % (n + 1), hi)):
        rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(x, y, a, b):
    """Vias from Metal a up to Metal b at one point."""
    for n in range(a, b):
        via(n, x, y)


# Kit cells -----------------------------------------------------------------------------------------------
def pcell(name, **params):
    c = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        sys.exit("rotator.py: the kit has no PCell %s" % name)
    return c


pr = pya.Layout()
pr.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(pr.cell("npn13G2"))

NMOS_NOR = pcell("nmos", w="0.3u", l="0.13u", ng=1)
PMOS_NOR = pcell("pmos", w="2u", l="0.13u", ng=1)
NMOS_INV = pcell("nmos", w="0.5u", l="0.13u", ng=1)
PMOS_INV = pcell("pmos", w="1u", l="0.13u", ng=1)
R_UNIT = pcell("rppd", w="1u", l="7.515u", b=0)
R_LOAD = pcell("rppd", w="4u", l="5.5u", b=0)
R_C1 = pcell("rhigh", w="0.5u", l="6.2u", b=0)
R_C2 = pcell("rhigh", w="0.5u", l="7.2u", b=0)
C_INT = pcell("cmim", w="8.2u", l="8.2u")
C_CAS = pcell("cmim", w="13u", l="13u")
PTAP = pcell("ptap1", w="1u", l="1u")
NTAP = pcell("ntap1", w="1u", l="1u")


def place(cell, x, y, rot=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, um(x), um(y))))


def npn(x, y):
    """npn13G2 centred at (x, y): emitter Metal2 box x -+ 0.925, y -0.785..0.77; base bar Metal1
    y -1.26..-1.02 (x -+ 0.975); collector bar y 1.01..1.25 (x -+ 0.925)."""
    place(NPN, x, y)


def poly_pad(x, y):
    """A gate contact: 0.64 um of GatPoly, four contacts, 0.6 x 0.5 um of Metal1, centred at (x, y)."""
    rect("GatPoly", x - 0.32, y - 0.32, x + 0.32, y + 0.32)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            rect("Cont", x + dx - 0.08, y + dy - 0.08, x + dx + 0.08, y + dy + 0.08)
    rect("M1", x - 0.3, y - 0.25, x + 0.3, y + 0.25)


# Geometry ------------------------------------------------------------------------------------------------
C = 8.0            # pair column centre
XA = 19.0          # first unit's left edge
PX = 13.0          # unit pitch
PY = 16.0          # row pitch
XE = XA + 8 * PX   # right end of the array
XI = XA - 2.6      # row inverters
ROWS = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]
# phase line of each row's pair (p side at C - d, n side at C + d) and whether its collectors cross
PHASE = {"A0": "ph0", "A1": "ph2", "A2": "ph0", "A3": "ph2", "B0": "ph1", "B1": "ph3", "B2": "ph1", "B3": "ph3"}
CROSSED = {"A0": False, "A1": False, "A2": True, "A3": True, "B0": False, "B1": False, "B2": True, "B3": True}
DPH = {"ph0": 1.2, "ph1": 2.2, "ph2": 3.2, "ph3": 4.2}
XOUTN, XOUTP = C - 5.0, C + 5.0
YTOP = 8 * PY      # top area
YBOT = -PY         # thermometer inverter row


def rails(y0, x1, x2):
    """A row's Metal1 supply rails: vss y0 .. y0 + 1, vdd y0 + 12.4 .. y0 + 13.4."""
    rect("M1", x1, y0, x2, y0 + 1.0)
    rect("M1", x1, y0 + 12.4, x2, y0 + 13.4)


def inverter(x, y0):
    """Inverter (PMOS 1u, NMOS 0.5u) with its origin at x in the row at y0. Returns the input pad's centre
    and the output's Metal1 riser point (x + 1.15, y0 + 4.1)."""
    place(NMOS_INV, x, y0 + 4.6)
    place(PMOS_INV, x, y0 + 6.5)
    rect("GatPoly", x + 0.34, y0 + 5.1, x + 0.47, y0 + 6.5)
    poly_pad(x + 0.405, y0 + 5.8)
    rect("M1", x + 0.07, y0 + 0.5, x + 0.23, y0 + 4.7)      # source to vss
    rect("M1", x + 0.07, y0 + 7.4, x + 0.23, y0 + 12.5)     # source to vdd
    rect("M1", x + 0.58, y0 + 7.2, x + 1.3, y0 + 7.5)       # drains, joined on the right
    rect("M1", x + 0.58, y0 + 4.6, x + 1.3, y0 + 4.9)
    rect("M1", x + 1.0, y0 + 3.9, x + 1.3, y0 + 7.5)
    rect("NWell", x - 0.31, y0 + 6.19, x + 1.6, y0 + 13.64)
    place(NTAP, x + 0.2, y0 + 12.4)
    return (x + 0.405, y0 + 5.8), (x + 1.15, y0 + 4.1)


def unit(x0, y0, b_row):
    """One unit tail: NOR(sel_n, w) supplied from vb into the base of the unit npn, its rppd to vss."""
    place(NMOS_NOR, x0 + 0.8, y0 + 4.8)
    place(NMOS_NOR, x0 + 1.9, y0 + 4.8)
    place(PMOS_NOR, x0 + 0.8, y0 + 6.5)
    place(PMOS_NOR, x0 + 1.9, y0 + 6.5)
    # gates: sel_n (left) joined through both devices, contacted under the NMOS; w (right) between them
    rect("GatPoly", x0 + 1.14, y0 + 4.4, x0 + 1.27, y0 + 4.8)
    rect("GatPoly", x0 + 1.14, y0 + 5.1, x0 + 1.27, y0 + 6.5)
    rect("GatPoly", x0 + 2.24, y0 + 5.1, x0 + 2.37, y0 + 6.5)
    poly_pad(x0 + 1.205, y0 + 4.1)
    poly_pad(x0 + 2.305, y0 + 6.05)
    via(1, x0 + 1.205, y0 + 4.1)                            # sel_n line
    via(1, x0 + 2.305, y0 + 6.05)
    via(2, x0 + 2.305, y0 + 6.05)
    if b_row:
        rect("M3", x0 + 2.155, y0 + 5.9, x0 + 3.05, y0 + 6.2)   # to t_j_n
    else:
        rect("M3", x0 + 1.55, y0 + 5.9, x0 + 2.455, y0 + 6.2)   # to t_j
    # PMOS: vb - Mp1 - m1 - Mp2 - b
    rect("M1", x0 + 0.82, y0 + 8.4, x0 + 1.08, y0 + 9.8)
    via(1, x0 + 0.95, y0 + 9.6)                             # vb line
    rect("M1", x0 + 1.38, y0 + 6.5, x0 + 2.13, y0 + 8.5)    # m1
    rect("M1", x0 + 2.48, y0 + 8.2, x0 + 3.4, y0 + 8.5)     # b from Mp2's drain, down the right side
    rect("M1", x0 + 3.1, y0 + 5.35, x0 + 3.4, y0 + 8.5)
    # NMOS: drains (inner strips) on b, sources (outer strips) to vss
    rect("M1", x0 + 1.38, y0 + 4.8, x0 + 2.13, y0 + 5.6)
    rect("M1", x0 + 1.38, y0 + 5.35, x0 + 8.1, y0 + 5.6)    # b to the npn's base bar
    rect("M1", x0 + 0.1, y0 + 4.8, x0 + 1.03, y0 + 5.1)
    rect("M1", x0 + 0.1, y0 + 0.5, x0 + 0.4, y0 + 5.1)
    rect("M1", x0 + 2.48, y0 + 0.5, x0 + 2.64, y0 + 4.9)
    rect("NWell", x0 + 0.49, y0 + 6.19, x0 + 3.02, y0 + 13.64)
    place(NTAP, x0 + 0.8, y0 + 12.4)
    place(PTAP, x0 + 5.0, y0 + 0.0)
    # npn and its emitter resistor
    npn(x0 + 9.0, y0 + 6.63)
    place(R_UNIT, x0 + 8.72, y0 + 1.6, rot=1)               # body x 1.205 .. 8.72, heads at 0.925 and 9.0
    rect("M1", x0 + 0.775, y0 + 0.5, x0 + 1.075, y0 + 2.0)  # left head to vss
    via(2, x0 + 9.0, y0 + 6.3)                              # emitter down to the right head
    rect("M3", x0 + 8.85, y0 + 2.0, x0 + 9.15, y0 + 6.45)
    stack(x0 + 9.0, y0 + 2.1, 1, 3)
    via(1, x0 + 9.0, y0 + 7.77, lo=(0.5, 0.24), hi=(0.5, 0.31))   # collector up to pt
    via(2, x0 + 9.0, y0 + 7.77, lo=(0.5, 0.31), hi=(0.3, 0.4))
    rect("M3", x0 + 8.85, y0 + 7.62, x0 + 9.15, y0 + 11.45)
    via(2, x0 + 9.0, y0 + 11.3)


def pair_row(r, name):
    y0 = r * PY
    d = DPH[PHASE[name]]
    ya, yc = y0 + 4.0, y0 + 11.5
    npn(C - 4.0, ya)                                        # Qa: base on the p side
    npn(C + 4.0, ya)                                        # Qb: base on the n side
    npn(C, yc)                                              # Qc: the cascode
    # bases to the phase lines
    for s in (-1, 1):
        via(1, C + s * 3.7, ya - 1.14, lo=(0.4, 0.2), hi=(0.4, 0.2))
        rect("M2", C + s * 3.7, ya - 1.24, C + s * d, ya - 1.04)
        via(2, C + s * d, ya - 1.14, lo=(0.4, 0.2), hi=(0.3, 0.4))
    # emitters joined (the pair node), up two Metal3 lines at C -+ 0.6 to the cascode's collector
    rect("M2", C - 3.075, ya - 0.4, C + 3.075, ya + 0.4)
    for s in (-1, 1):
        via(2, C + s * 0.6, ya)
        rect("M3", C + s * 0.6 - 0.1, ya, C + s * 0.6 + 0.1, yc + 1.13)
        via(1, C + s * 0.6, yc + 1.13, lo=(0.4, 0.24), hi=(0.8, 0.2))
        via(2, C + s * 0.6, yc + 1.13, lo=(0.8, 0.2), hi=(0.3, 0.4))
    # cascode base to vcas (Metal3 at C), emitter to the row's pt line
    via(1, C, yc - 1.14, lo=(0.6, 0.24), hi=(0.6, 0.29))   # under the emitter box: wide, not tall
    via(2, C, yc - 1.14, lo=(0.6, 0.29), hi=(0.3, 0.4))
    rect("M2", C - 5.6, y0 + 11.0, XE - 0.5, y0 + 11.6)    # from C - 5.6: outn crosses it as outp does
    # collectors to the summing lines
    def drop(x, y, first):          # a collector's stub end up to its summing line (Metal4)
        if first:
            via(1, x, y, lo=(0.4, 0.24), hi=(0.8, 0.2))
        via(2, x, y, lo=(0.8 if first else 0.4, 0.2), hi=(0.4, 0.4))
        via(3, x, y)
    for s in (-1, 1):               # the collector bars drawn on to the summing lines' x
        rect("M1", C + s * 4.9, ya + 1.01, C + s * 5.2, ya + 1.25)
    if not CROSSED[name]:
        drop(XOUTN, ya + 1.13, True)                          # Qa -> outn
        drop(XOUTP, ya + 1.13, True)                          # Qb -> outp
    else:
        # Qa -> outp and Qb -> outn on two Metal2 stubs of 9.7 um, one 0.57 um above the other (with a Metal1
        # rise); the lower one runs nearer the pair node. In A2 and B2 Qa's is the lower, in A3 and B3 Qb's,
        # so that outp and outn each have two of each.
        m = 1 if name[1] == "2" else -1
        via(1, C - m * 4.7, ya + 1.13, lo=(0.4, 0.24), hi=(0.4, 0.2))
        rect("M2", C - m * 4.7, ya + 1.03, C + m * 5.0, ya + 1.23)
        drop(C + m * 5.0, ya + 1.13, False)
        rect("M1", C + m * 4.55, ya + 1.01, C + m * 4.85, ya + 1.85)
        via(1, C + m * 4.7, ya + 1.7, lo=(0.3, 0.4), hi=(0.4, 0.2))
        rect("M2", C - m * 5.0, ya + 1.6, C + m * 4.7, ya + 1.8)
        drop(C - m * 5.0, ya + 1.7, False)


def main(out):
    # rows of the array
    for r, name in enumerate(ROWS):
        y0 = r * PY
        pair_row(r, name)
        rails(y0, XI - 0.5, XE + 3.2)
        pad, outpt = inverter(XI, y0)
        label("M1", ("sa" if name[0] == "A" else "sb") + name[1], *pad)
        via(1, *outpt)
        rect("M2", outpt[0] - 0.155, y0 + 3.95, XE - 0.5, y0 + 4.25)   # sel_n
        rect("M2", XA, y0 + 9.45, XE + 0.6, y0 + 9.75)                 # vb
        via(2, XE + 0.45, y0 + 9.6)
        via(1, XE + 1.5, y0 + 0.5)
        via(1, XE + 2.7, y0 + 12.9)
        for j in range(8):
            unit(XA + j * PX, y0, name[0] == "B")
    # thermometer inverters under the array
    rails(YBOT, XA - 0.5, XE + 3.2)
    via(1, XE + 1.5, YBOT + 0.5)
    via(1, XE + 2.7, YBOT + 12.9)
    for j in range(8):
        x0 = XA + j * PX
        pad, outpt = inverter(x0 + 1.3, YBOT)
        stack(pad[0], pad[1], 1, 3)                            # input: t_j
        via(1, *outpt)
        via(2, outpt[0], outpt[1])
        rect("M3", outpt[0] - 0.2, outpt[1] - 0.2, x0 + 3.05, outpt[1] + 0.2)
        rect("M3", x0 + 1.55, YBOT - 1.0, x0 + 1.85, YTOP - 2.0)     # t_j
        rect("M3", x0 + 2.75, YBOT + 3.95, x0 + 3.05, YTOP - 2.0)    # t_j_n
        label("M3", "t%d" % j, x0 + 1.7, YBOT - 0.8)
    # buses on the right: vb (Metal3), vss and vdd (Metal2)
    rect("M3", XE + 0.3, 9.3, XE + 0.6, 7 * PY + 9.9)
    rect("M2", XE + 1.2, YBOT, XE + 1.8, YTOP + 28.5)
    rect("M2", XE + 2.4, YBOT, XE + 3.0, 7 * PY + 13.4)
    label("M3", "vb", XE + 0.45, 9.6)
    label("M2", "vss", XE + 1.5, YBOT + 0.5)
    label("M2", "vdd", XE + 2.7, YBOT + 12.9)
    # vertical lines of the pair column
    for ph, d in DPH.items():
        rect("M3", C - d - 0.15, -2.0, C - d + 0.15, 7 * PY + 3.0)
        rect("M3", C + d - 0.15, -2.0, C + d + 0.15, 7 * PY + 3.0)
        label("M3", ph + "p", C - d, -1.8)
        label("M3", ph + "n", C + d, -1.8)
    rect("M3", C - 0.15, 10.2, C + 0.15, YTOP + 12.8)          # vcas
    for x in (XOUTN, XOUTP):
        rect("M4", x - 0.25, 4.9, x + 0.25, YTOP + 11.6)
    label("M4", "outn", XOUTN, YTOP + 2.0)
    label("M4", "outp", XOUTP, YTOP + 2.0)

    # top area: loads, divider, diode, capacitors
    y = YTOP
    rect("M1", C - 15.0, y, XE + 3.2, y + 1.0)                # vss
    via(1, XE + 1.5, y + 0.5)
    for x in (C - 13.0, C - 6.5, C + 6.5, C + 13.0, C + 20.0):
        place(PTAP, x, y)
    place(R_LOAD, C - 6.2, y + 3.0)                           # Rln: vcc - outn
    place(R_LOAD, C + 2.2, y + 3.0)                           # Rlp: vcc - outp
    for x in (XOUTN, XOUTP):
        stack(x, y + 2.72, 1, 4)
        via(1, x, y + 8.78)
        rect("M2", x - 0.15, y + 8.63, x + 0.15, y + 11.5)
    place(R_C1, C + 0.85, y + 3.0)                            # Rc1: vcc - vcas
    place(R_C2, C - 1.35, y + 3.0)                            # Rc2: vcas - dk
    rect("M1", C - 1.33, y + 2.59, C + 1.33, y + 2.85)
    stack(C, y + 2.72, 1, 3)
    via(1, C + 1.1, y + 9.48)
    rect("M2", C + 0.95, y + 9.33, C + 1.25, y + 11.5)
    rect("M2", C - 6.0, y + 11.0, C + 6.0, y + 11.5)          # vcc
    label("M2", "vcc", C, y + 11.25)
    stack(C - 1.1, y + 10.48, 1, 3)                           # dk, Metal3 to the diode, above the
    rect("M3", C - 1.25, y + 10.33, C - 0.95, y + 12.15)      # summing lines' ends (no crossing)
    rect("M3", C - 12.65, y + 11.85, C - 0.95, y + 12.15)
    rect("M3", C - 12.65, y + 6.35, C - 12.35, y + 12.15)
    npn(C - 11.0, y + 6.5)                                    # Qd, collector and base joined
    rect("M1", C - 12.8, y + 5.24, C - 11.9, y + 7.75)
    stack(C - 12.5, y + 6.5, 1, 3)
    rect("M2", C - 11.15, y + 0.5, C - 10.85, y + 6.5)        # its emitter to vss
    via(1, C - 11.0, y + 0.5)
    # capacitors: Ci_n, Ci_p (8.2 x 8.2) and Cc (13 x 13); bottom plates (Metal5) on vss
    yc = y + 13.0
    place(C_INT, C - 9.6, yc)
    place(C_INT, C + 1.4, yc)
    place(C_CAS, C + 12.0, yc)
    for x in (XOUTN, XOUTP, C + 14.0):                        # top plates' taps, down to Metal4
        rect("TM1", x - 0.82, yc - 2.5, x + 0.82, yc + 0.5)
        rect("TV1", x - 0.21, yc - 2.01, x + 0.21, yc - 1.59)
        rect("M5", x - 0.4, yc - 2.2, x + 0.4, yc - 1.4)
        via(4, x, yc - 1.8)
    rect("M4", C + 13.85, yc - 1.8, C + 14.15, yc - 0.35)
    rect("M4", C - 0.15, yc - 0.65, C + 14.15, yc - 0.35)     # vcas tap
    via(3, C, yc - 0.5)
    rect("M5", C - 10.2, yc + 27.5 - 13.0, XE + 1.8, yc + 28.5 - 13.0)
    rect("M5", C - 10.2, yc + 8.0, C - 0.8, yc + 15.5)
    rect("M5", C + 0.8, yc + 8.0, C + 10.2, yc + 15.5)
    rect("M5", C + 12.0, yc + 13.0, C + 25.0, yc + 15.5)
    stack(XE + 1.5, yc + 15.0, 2, 5)

    ly.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rotator.py OUT.gds")
    main(sys.argv[1])
