#!/usr/bin/env python3
"""rotator.py OUT.gds: the drawn phase rotator (circuits/rotator.sp), from the kit's own cells.

Run with $PYTHON_EXE (it has the klayout module); `make layout` writes build/layout/rotator.gds. Every device
is a kit cell: npn13G2 from the kit's sg13g2_pr.gds (the cell that the DRC deck accepts), and nmos, pmos,
rppd, rhigh, cmim, ptap1 and ntap1 from the kit's PCell library SG13_dev. The script places them at
hand-chosen coordinates and draws the wires as straight rectangles, with via arrays where a current flows.
Units: um. The devices' sizes are those of circuits/rotator.sp, whose header gives their reasons; the layout
adds the substrate ties (a ptap1 under each unit's vss rail, a tie ring of ptap1 around the pair column),
the n-well ties (an ntap1 on each NOR gate's and inverter's well), 36 dummy units around the tail array,
two decoupling MIMs (vdd and vb to vss, in the schematic's commented layout section) and the wires.
Ports: a pin shape on the metal's pin purpose (layer/2) and the name on the kit's text purpose (layer/25),
where the kit's layer map and its KLayout LVS read them.

Floorplan (x to the right, y up; not to scale; the cell spans x -7 .. 157.3, y -29 .. 156.6)

   y 156  ====================== vss (Metal5: the MIM bottom plates) ==========================
          [ Ci_n ] [ Ci_p ]  [ Cc (vcas) ]         [ Cd_vb 8x8 ] [ Cd_vdd 30x12 ]  (TopMetal1 taps)
   y 139  ---- vcc (Metal2, 1 um) ----      (TopMetal1 taps down to outn / outp / vcas)
          Qd  [Rln]  Rc2 Rc1  [Rlp]       | d d d d d d d d d d |   loads rppd 4x5.5, dummy row
   y 128  ===== vss (Metal1) ===========================================================
          |tie| pair column |tie|inv| d | unit 0 | ... | unit 7 | d |  vb vss vdd buses (x 153)
   row 7  |   | Qc          |   |sa2| d |  A2: units of pair A2                  rows 0..7 (bottom up):
          |   | Qa  Qb      |   |   | d |                                        A0 B0 B3 A1 A3 B1 B2 A2
   ...    |   |  ...        |   |   | d |  (t_j lines, Metal3, up every column: slots 6 4 2 0 1 3 5 7)
   row 0  |   | Qc          |   |sa0| d |  A0
          |   | Qa  Qb      |   |   | d |
   y 0    ====(tie ring rung)==========================================================
   y -12  |             |       | d | d d d d d d d d | d |   the dummy row under the array
   y -28  |             |       |   | inv t6 | inv t4 | ...   the thermometer inverters (t_j -> t_j_n)
          ph lines (Metal3) enter at the bottom; t0..t7 enter at the bottom

 Pair column (centre c = 10): in each row the pair Qa (left, base on the phase line's p side) and Qb (right,
 n side) at y 4, their cascode Qc above at y 11.5. Vertical lines over the column, each the whole column's
 height, so that every phase line has the same length and crosses the same rows:
   Metal3: vcas at c; the pair node of each row (Qa/Qb emitters to Qc's collector) on two short lines at
           c -+ 0.65 (0.4 um); ph0 at c -+ 1.35, ph1 at c -+ 2.35, ph2 at c -+ 3.35, ph3 at c -+ 4.35 (p left,
           n right; 0.3 um, 1 um apart)
   vss shields: at c -+ 5.1 on Metal3 and Metal4 (between the outer phase lines and the summing lines) and
           at c -+ 7.3 on Metal3 (outboard of both summing lines), 0.3 um, tied to the tie ring's every rung
   Metal4: outn at c - 6.2, outp at c + 6.2 (0.6 um), 0.65 um from a shield on either side
   tie ring: ptap1 columns at c -+ (8.4 .. 9.0) (the right one between the HBTs and the CMOS) and a rung
           under each row and over the last, on Metal1 joined to every row's vss rail
 Symmetry, and how it is kept:
   - each phase line pair, the pair node's two lines, the shields and the two summing lines sit mirrored
     about c, and Qa and Qb are mirrored about c, so a pair's two base stubs (Metal2, base bar to line) have
     equal length, and outp and outn have the same neighbours (a vss shield on each side, the tie ring);
   - each collector rises on four Via1 along its bar to a Metal2 strap (0.62 um); a straight pair (outp in
     phase with the p side) takes each strap to the nearer summing line, through 2 x 2 Via2 and Via3; a
     crossed pair takes one strap across (y 1.01 .. 1.63 over the device centre) and raises the other
     collector on Metal1 to a second Metal2 stub 0.3 um above it (1.93 .. 2.55); the lower stub is Qa's in
     A2 and B2 and Qb's in A3 and B3, so outp and outn see the same stubs;
   - each row's pt line (Metal2, 0.8 um) starts at c - 6.9, so that outn crosses it as outp does;
   - the diode's line (dk) leaves above the summing lines' ends, so it crosses neither;
   - the loads (each centred on its summing line) and the interpolation capacitors are mirrored about c.
   Extracted (signoff extract, Magic, capacitance only; capacitors to ground and couplings summed): outp
   41.98 fF, outn 41.70 fF; ph0p/n 21.24/21.24, ph1 17.49/17.49, ph2 17.61/17.60, ph3 22.28/22.28 fF (ph3
   beside the inner shield, ph0 beside the pair node's lines); the pair node 8.2 to 10.7 fF, a pair's tail
   line 22.8 to 23.3 fF. Couplings of each phase line to outp / outn (fF) and the net differential
   feed-through into outp - outn, C(p,outp) + C(n,outn) - C(p,outn) - C(n,outp):
     ph0  p 0.160 / 0.159  n 0.164 / 0.154  -0.010
     ph1  p 0.179 / 0.195  n 0.201 / 0.173  -0.044
     ph2  p 0.197 / 0.358  n 0.366 / 0.183  -0.344
     ph3  p 0.185 / 0.377  n 0.385 / 0.170  -0.407
   (what is left is the straight pairs' collector straps under ph2 and ph3 of their own side: Qa's bar
   lies under ph2p and ph3p and goes to outn). outp - outn couple 6.94 fF.
 Substrate: each pair-column HBT's emitter is 3.7 to 4.2 um from the nearest ptap1 (a rung or a column of the
 tie ring), the units' and dummies' 6.15 to 6.38 um (the ptap1 under each rail), the diode's 5.59 um.

 Tail array: rows and columns in a stated common-centroid scheme (the wiring follows the placement; the
 schematic's connectivity decides each unit's pair and line, and LVS matches it):
   - rows (bottom up) A0 B0 B3 A1 A3 B1 B2 A2: selector A in rows 0, 3, 4, 7 and B in rows 1, 2, 5, 6, so
     that both selectors' centroids sit on the array's middle row line (3.5); the pairs that a code
     interpolates between (A0-B0-A1-B1-A2-B2-A3-B3-A0 around the period) are at most 2 rows apart;
   - columns (left to right) hold the thermometer slots 6 4 2 0 1 3 5 7: the slots switched first sit in
     the middle, so for every weight w the slots 0 .. w-1 (B's share) have their centroid within half a
     column of the array's centre (on it for even w), and A's share likewise;
   - a ring of dummy units: a column left and right of the eight in every row and a row under and over
     the array (36): the unit's npn13G2 and rppd at a unit's place, every terminal on vss (collector, base
     and emitter joined on Metal1, both resistor heads on the rail), which LVS drops as shorted dummies.
     The dummies carry no NOR gate.

 Current density: the SG13G2 Process Specification, section 2.15 (11 years at 105 C): Metal1 0.36 mA for w
 0.16 .. 0.36 um, else 1 mA/um; Metal2 .. Metal5 0.6 mA for w 0.2 .. 0.3 um, else 2 mA/um; TopMetal1
 15 mA/um; Contact 0.3 mA, Via1 .. Via4 0.4 mA each; rppd 1.2 mA/um. Margin: every wire and via drawn here
 at most 70 % of its rule at the largest DC current its path can carry (the phases static, any code): a unit
 100 uA (the bias rule), so 0.8 mA in a pair, each of its collectors, its pair node and tail line, a
 row's vss rail and a summing line, 0.84 mA in vcc and the vss bus (with the 40 uA divider). The wires:
     path                         drawn                          current  density       of the rule
     summing lines outp, outn     Metal4 0.6 um                  0.8 mA   1.33 mA/um    67 %  (widest)
     collector straps and stubs   Metal2 0.62 um                 0.8 mA   1.29 mA/um    65 %
     collector to strap           4 Via1 on the bar              0.8 mA   0.2 mA a via  50 %
     strap to summing line        2 x 2 Via2, 2 x 2 Via3         0.8 mA   0.2 mA a via  50 %
     crossed collector raised     Metal1 1.85 um                 0.8 mA   0.43 mA/um    43 %
     pair node bar                Metal2 0.8 um                  0.8 mA   1.0 mA/um     50 %
     pair node lines (two)        Metal3 0.4 um each             0.42 mA  1.05 mA/um    53 %
     their ends                   3 Via2 at each end of a line   0.8 mA   0.27 mA a via 67 % (all on one line)
     cascode collector            4 Via1, Metal2 strap 1.25 um   0.8 mA   0.2 mA a via  50 %
     tail line pt                 Metal2 0.8 um                  0.8 mA   1.0 mA/um     50 %
     row vss rail                 Metal1 1.3 um                  0.8 mA   0.62 mA/um    62 %
     rail to vss bus              2 x 2 Via1                     0.8 mA   0.2 mA a via  50 %
     vss bus                      Metal2 1.2 um                  0.84 mA  0.7 mA/um     35 %
     vcc strap                    Metal2 1 um                    0.84 mA  0.84 mA/um    42 %
     load feeds (vcc side)        Metal2 1 um, 4 Via1 on head    0.8 mA   0.8 mA/um     40 %; 50 % a via
     load to summing line         rows of 4 Via1, Via2, Via3     0.8 mA   0.2 mA a via  50 %
     load resistor                rppd 4 um                      0.8 mA   0.2 mA/um     17 %
     a unit's wires and vias      Metal3 0.3 um, single vias     0.1 mA   0.33 mA/um    17 %; 25 % a via
     a unit's resistor            rppd 1 um                      0.1 mA   0.1 mA/um     8 %
   The two pair-node lines are mirror images joined at both ends; they differ by the 1.6 squares of the
   Metal2 bar between them against about 23 squares of line, so either carries at most about 0.42 mA.
   Not counted: the kit cells' own metal and contacts (the npn13G2's collector bar and its one bar contact,
   the rppd heads' contact bars). The supplies' CMOS currents (vdd) and the base currents (vb, vcas, the
   phase lines) are small against every rule; the MIMs' taps carry no DC.
 Decoupling: Cd_vdd (cmim 30 x 12 um) from vdd and Cd_vb (8 x 8 um) from vb to vss, their top plates on
 TopMetal1 (2 um) down to the buses at the right.

 Unit (64 of them, 13 um x 16 um, one per pair and thermometer slot): the NOR gate at the left (PMOS in
 series, 2u/0.13u, on a shared n-well tied to vdd; NMOS in parallel, 0.3u/0.13u), the unit npn13G2 at
 x 9, its rppd emitter resistor (1u x 7.515u) turned on its side under it. Row lines: Metal1 vss (y 0..1.3)
 and vdd (12.4..13.4); Metal2 sel_n (3.95..4.25), vb (9.45..9.75) and the pair's tail pt (10.9..11.7).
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
METAL = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
PIN = {k: (v, 2) for k, v in METAL.items()}      # pin shapes: the metal's pin purpose
TEXT = {k: (v, 25) for k, v in METAL.items()}    # port names: the kit's text purpose (its layer map, its LVS)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("rotator")
li = {k: ly.layer(*v) for k, v in LAYERS.items()}
pin = {k: ly.layer(*v) for k, v in PIN.items()}
txt = {k: ly.layer(*v) for k, v in TEXT.items()}


def um(v):
    return int(round(v * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(li[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y, w=0.2, h=0.2):
    """A port: a pin shape (layer/2) and its name on the text purpose (layer/25), over drawn metal."""
    top.shapes(pin[layer]).insert(pya.Box(um(x - w / 2), um(y - h / 2), um(x + w / 2), um(y + h / 2)))
    top.shapes(txt[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


VP = 0.41          # via pitch: 0.19 um vias 0.22 um apart (V1.b .. V4.b)


def via(n, x, y, lo=(0.4, 0.4), hi=(0.4, 0.4), nx=1, ny=1):
    """Via n (1: Metal1-2, 2: Metal2-3, 3: Metal3-4, 4: Metal4-5): an array of nx x ny vias of 0.19 um at
    0.41 um pitch centred at (x, y), with landing pads (w, h) on the metal below and above (each at least the
    array and 0.05 um around it; 0.4 x 0.4 at the least, the 0.144 um2 least area of Metal2 to Metal5)."""
    for i in range(nx):
        for j in range(ny):
            vx, vy = x + (i - (nx - 1) / 2) * VP, y + (j - (ny - 1) / 2) * VP
            rect("V%d" % n, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
    aw, ah = (nx - 1) * VP + 0.29, (ny - 1) * VP + 0.29
    for layer, (w, h) in (("M%d" % n, lo), ("M%d" % (n + 1), hi)):
        w, h = max(w, aw), max(h, ah)
        rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(x, y, a, b, nx=1, ny=1):
    """Vias from Metal a up to Metal b at one point (arrays of nx x ny)."""
    for n in range(a, b):
        via(n, x, y, nx=nx, ny=ny)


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
C_DVDD = pcell("cmim", w="30u", l="12u")   # decoupling, vdd to vss (circuits/rotator.sp: XCd_vdd)
C_DVB = pcell("cmim", w="8u", l="8u")      # decoupling, vb to vss (XCd_vb)
PTAP = pcell("ptap1", w="1u", l="1u")
NTAP = pcell("ntap1", w="1u", l="1u")
TAPS = {}


def ptap(x1, y1, x2, y2):
    """A ptap1 of the PCell over x1..x2, y1..y2, with 0.6 um of Metal1 over its length (the tie ring's)."""
    w, h = x2 - x1, y2 - y1
    key = (round(min(w, h), 3), round(max(w, h), 3))
    if key not in TAPS:
        TAPS[key] = pcell("ptap1", w="%gu" % key[0], l="%gu" % key[1])
    if w <= h:
        place(TAPS[key], x1, y1)
    else:
        place(TAPS[key], x1 + w, y1, rot=1)
    rect("M1", x1, y1, x2, y2)


def place(cell, x, y, rot=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, um(x), um(y))))


def npn(x, y):
    """npn13G2 centred at (x, y): emitter Metal2 box x -+ 0.925, y -0.785..0.77; base bar Metal1
    y -1.26..-1.02 (x -+ 0.975); collector bar y 1.01..1.25 (x -+ 0.925); its p+ ring (uncontacted) out to
    x -+ 3.15, y -3.13..3.58 (pSD -+ 3.35, -3.33..3.78)."""
    place(NPN, x, y)


def collector_up(x, y):
    """Four Via1 along a collector bar (of the npn13G2 at x, y) and the Metal2 strap over them, y + 1.01 ..
    y + 1.63: the bar carries its current only between its contact and the nearest via. The strap and the
    npn's emitter box (Metal2, up to y + 0.77) are both wider than 0.39 um and run 1.85 um side by side, so
    they keep M2.e's 0.24 um: the vias sit at y + 1.155, where their 0.29 um landing pads (y + 1.01 .. 1.30)
    reach no lower than the strap (on Metal1 they reach 0.05 um above the kit's bar, y + 1.01 .. 1.25)."""
    via(1, x, y + 1.155, lo=(1.7, 0.24), hi=(1.85, 0.2), nx=4)
    rect("M2", x - 0.925, y + 1.01, x + 0.925, y + 1.63)


def poly_pad(x, y):
    """A gate contact: 0.64 um of GatPoly, four contacts, 0.6 x 0.5 um of Metal1, centred at (x, y)."""
    rect("GatPoly", x - 0.32, y - 0.32, x + 0.32, y + 0.32)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            rect("Cont", x + dx - 0.08, y + dy - 0.08, x + dx + 0.08, y + dy + 0.08)
    rect("M1", x - 0.3, y - 0.25, x + 0.3, y + 0.25)


# Geometry ------------------------------------------------------------------------------------------------
C = 10.0           # pair column centre
PX = 13.0          # unit pitch
PY = 16.0          # row pitch
XI = C + 10.5      # row inverters (right of the tie column at C + 8.4 .. 9.0)
XD = XI + 2.6      # left dummy column
XA = XD + PX       # first unit's left edge
XE = XA + 8 * PX   # right end of the array (the right dummy column from here)
XB = XE + PX       # the buses' left edge
ROWS = ["A0", "B0", "B3", "A1", "A3", "B1", "B2", "A2"]   # row r from the bottom: see the header
SLOT = [6, 4, 2, 0, 1, 3, 5, 7]                           # thermometer slot of column k: see the header
# phase line of each row's pair (p side at C - d, n side at C + d) and whether its collectors cross
PHASE = {"A0": "ph0", "A1": "ph2", "A2": "ph0", "A3": "ph2", "B0": "ph1", "B1": "ph3", "B2": "ph1", "B3": "ph3"}
CROSSED = {"A0": False, "A1": False, "A2": True, "A3": True, "B0": False, "B1": False, "B2": True, "B3": True}
DPH = {"ph0": 1.35, "ph1": 2.35, "ph2": 3.35, "ph3": 4.35}
DPE = 0.65         # the pair node's two lines (0.4 um wide)
DSI, DSO = 5.1, 7.3    # the inner and outer vss shields (0.3 um wide)
SHL = {DSI: ["M3", "M4"], DSO: ["M3"]}   # their layers: the inner ones face the phase lines (Metal3) too
XOUTN, XOUTP = C - 6.2, C + 6.2   # the summing lines (Metal4, 0.6 um wide)
WOUT = 0.6
DTAP = 8.4         # the tie column's inner edge (0.6 um wide)
YTOP = 8 * PY      # top area
YDB = -12.0        # the bottom dummy row
YBOT = YDB - PY    # thermometer inverter row
VSSW = 1.3         # a row's vss rail (Metal1)


def rails(y0, x1, x2, vdd=True, xv=None):
    """A row's Metal1 supply rails: vss y0 .. y0 + 1.3 from x1, vdd y0 + 12.4 .. y0 + 13.4 from xv (x1)."""
    rect("M1", x1, y0, x2, y0 + VSSW)
    if vdd:
        rect("M1", x1 if xv is None else xv, y0 + 12.4, x2, y0 + 13.4)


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


def dummy(x0, y0):
    """A dummy unit: the unit's npn13G2 and rppd where a unit's are, every terminal on vss (collector, base
    and emitter joined on Metal1, both heads of the resistor on the rail): LVS drops them as shorted dummies."""
    place(PTAP, x0 + 5.0, y0 + 0.0)
    npn(x0 + 9.0, y0 + 6.63)
    place(R_UNIT, x0 + 8.72, y0 + 1.6, rot=1)
    rect("M1", x0 + 0.775, y0 + 0.5, x0 + 1.075, y0 + 2.0)  # left head to vss
    rect("M1", x0 + 8.85, y0 + 0.5, x0 + 9.15, y0 + 5.5)    # right head to vss and to the base bar
    rect("M1", x0 + 8.65, y0 + 6.63 - 1.26, x0 + 9.35, y0 + 6.63 + 1.25)   # base, emitter, collector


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
    # emitters joined (the pair node), up two Metal3 lines (0.4 um) at C -+ DPE to the cascode's collector
    rect("M2", C - 3.075, ya - 0.4, C + 3.075, ya + 0.4)
    collector_up(C, yc)
    rect("M2", C - 0.925, yc + 1.01, C + 0.925, yc + 2.26)
    for s in (-1, 1):                                       # three Via2 at each end of each line
        via(2, C + s * DPE, ya, lo=(0.4, 1.11), hi=(0.4, 1.11), ny=3)
        rect("M3", C + s * DPE - 0.2, ya, C + s * DPE + 0.2, yc + 1.64)
        via(2, C + s * DPE, yc + 1.64, lo=(0.4, 1.11), hi=(0.4, 1.11), ny=3)
    # cascode base to vcas (Metal3 at C), emitter to the row's pt line (0.8 um)
    via(1, C, yc - 1.14, lo=(0.6, 0.24), hi=(0.6, 0.29))   # under the emitter box: wide, not tall
    via(2, C, yc - 1.14, lo=(0.6, 0.29), hi=(0.3, 0.4))
    rect("M2", C - 6.9, y0 + 10.9, XE - 0.5, y0 + 11.7)    # from C - 6.9: outn crosses it as outp does

    # collectors to the summing lines: Metal2 to a 2 x 2 via stack (Via2, Via3) under the line
    def drop(x, y):
        via(2, x, y, lo=(0.8, 0.8), hi=(0.8, 0.8), nx=2, ny=2)
        via(3, x, y, lo=(0.8, 0.8), hi=(0.8, 0.8), nx=2, ny=2)
    if not CROSSED[name]:
        for s, x in ((-1, XOUTN), (1, XOUTP)):              # Qa -> outn, Qb -> outp
            collector_up(C + s * 4.0, ya)
            rect("M2", C + s * 3.075, ya + 1.01, x - s * 0.4, ya + 1.63)
            drop(x, ya + 1.32)
    else:
        # Qa -> outp and Qb -> outn on two Metal2 stubs (0.62 um), one 0.3 um above the other: the lower one
        # (m's device: its collector strap carried on) over y + 1.01 .. 1.63, the upper one over 1.93 .. 2.55
        # from the other device's collector bar raised on Metal1 (1.85 um wide) to four Via1. In A2 and B2 Qa's
        # is the lower, in A3 and B3 Qb's, so that outp and outn each have two of each.
        m = 1 if name[1] == "2" else -1
        xl, xu = (XOUTP, XOUTN) if m == 1 else (XOUTN, XOUTP)
        collector_up(C - m * 4.0, ya)
        rect("M2", C - m * 4.0, ya + 1.01, xl + m * 0.4, ya + 1.63)
        drop(xl, ya + 1.32)
        rect("M1", C + m * 4.0 - 0.925, ya + 1.01, C + m * 4.0 + 0.925, ya + 2.55)
        via(1, C + m * 4.0, ya + 2.24, lo=(1.85, 0.4), hi=(1.85, 0.62), nx=4)
        rect("M2", C + m * 4.0 + m * 0.925, ya + 1.93, xu - m * 0.4, ya + 2.55)
        drop(xu, ya + 2.24)


def tie_ring():
    """ptap1 around the pair column: a column each side (the right one between the HBTs and the CMOS) and a
    rung under each row and over the last, on Metal1 joined to every row's vss rail; the shields tied down
    to each rung."""
    for k in range(9):
        y = k * PY
        ptap(C - DTAP + 0.3, y - 0.3, C + DTAP - 0.3, y + 0.3)
        for d in (DSI, DSO):
            for x in (C - d, C + d):
                stack(x, y, 1, 2 + len(SHL[d]))
        if k < 8:
            for x in (C - DTAP - 0.6, C + DTAP):
                ptap(x, y + 0.6, x + 0.6, y + PY - 0.6)
        rect("M1", C - DTAP - 0.6, y - 0.3, C + DTAP + 0.6, y + 0.3)
    for x in (C - DTAP - 0.6, C + DTAP):
        rect("M1", x, -0.3, x + 0.6, YTOP + 0.3)


def main(out):
    # rows of the array
    for r, name in enumerate(ROWS):
        y0 = r * PY
        pair_row(r, name)
        rails(y0, C + DTAP, XB + 3.8, xv=XI - 0.5)
        pad, outpt = inverter(XI, y0)
        label("M1", ("sa" if name[0] == "A" else "sb") + name[1], *pad)
        via(1, *outpt)
        rect("M2", outpt[0] - 0.155, y0 + 3.95, XE - 0.5, y0 + 4.25)   # sel_n
        rect("M2", XA, y0 + 9.45, XB + 0.6, y0 + 9.75)                 # vb
        via(2, XB + 0.45, y0 + 9.6)
        via(1, XB + 1.8, y0 + 0.65, nx=2, ny=2)                        # vss rail to the bus
        via(1, XB + 3.2, y0 + 12.9)
        for j in range(8):
            unit(XA + j * PX, y0, name[0] == "B")
        dummy(XD, y0)
        dummy(XE, y0)
    # the dummy rows under and over the array (the top one on the top area's vss rail)
    rails(YDB, XD - 0.5, XB + 3.8, vdd=False)
    via(1, XB + 1.8, YDB + 0.65, nx=2, ny=2)
    for j in range(-1, 9):
        dummy(XA + j * PX, YDB)
        dummy(XA + j * PX, YTOP)
    # thermometer inverters under the array
    rails(YBOT, XA - 0.5, XB + 3.8)
    via(1, XB + 1.8, YBOT + 0.65, nx=2, ny=2)
    via(1, XB + 3.2, YBOT + 12.9)
    for k in range(8):
        x0 = XA + k * PX
        pad, outpt = inverter(x0 + 1.3, YBOT)
        stack(pad[0], pad[1], 1, 3)                            # input: t_j
        via(1, *outpt)
        via(2, outpt[0], outpt[1])
        rect("M3", outpt[0] - 0.2, outpt[1] - 0.2, x0 + 3.05, outpt[1] + 0.2)
        rect("M3", x0 + 1.55, YBOT - 1.0, x0 + 1.85, YTOP - 2.0)     # t_j
        rect("M3", x0 + 2.75, YBOT + 3.95, x0 + 3.05, YTOP - 2.0)    # t_j_n
        label("M3", "t%d" % SLOT[k], x0 + 1.7, YBOT - 0.8)
    # buses on the right: vb (Metal3), vss (Metal2, 1.2 um) and vdd (Metal2)
    rect("M3", XB + 0.3, 9.3, XB + 0.6, YTOP + 21.0)
    rect("M2", XB + 1.2, YBOT, XB + 2.4, YTOP + 28.6)
    rect("M2", XB + 2.9, YBOT, XB + 3.5, YTOP + 16.0)
    label("M3", "vb", XB + 0.45, 9.6, 0.3, 0.3)
    label("M2", "vss", XB + 1.8, YBOT + 0.65, 1.0, 1.0)
    label("M2", "vdd", XB + 3.2, YBOT + 12.9, 0.6, 0.6)
    # vertical lines of the pair column
    for ph, d in DPH.items():
        rect("M3", C - d - 0.15, -2.0, C - d + 0.15, 7 * PY + 3.0)
        rect("M3", C + d - 0.15, -2.0, C + d + 0.15, 7 * PY + 3.0)
        label("M3", ph + "p", C - d, -1.8)
        label("M3", ph + "n", C + d, -1.8)
    rect("M3", C - 0.15, 10.2, C + 0.15, YTOP + 12.8)          # vcas
    for x in (XOUTN, XOUTP):
        rect("M4", x - WOUT / 2, 4.9, x + WOUT / 2, YTOP + 11.6)
    for d in (DSI, DSO):                                       # vss shields, Metal3 and Metal4
        for s in (-1, 1):
            for layer in SHL[d]:
                rect(layer, C + s * d - 0.15, -2.0, C + s * d + 0.15, YTOP + 0.3)
    tie_ring()
    label("M4", "outn", XOUTN, YTOP + 2.0, 0.6, 0.6)
    label("M4", "outp", XOUTP, YTOP + 2.0, 0.6, 0.6)

    # top area: loads, divider, diode, capacitors
    y = YTOP
    XQD = C - 12.5
    rect("M1", C - 17.0, y, XB + 3.8, y + VSSW)              # vss
    via(1, XB + 1.8, y + 0.65, nx=2, ny=2)
    place(PTAP, C - 14.5, y)
    for x in (XOUTN, XOUTP):                                  # Rln: vcc - outn, Rlp: vcc - outp
        place(R_LOAD, x - 2.0, y + 3.0)
        stack(x, y + 2.72, 1, 4, nx=4)                        # bottom head up to the summing line
        via(1, x, y + 8.78, lo=(1.7, 0.3), hi=(1.7, 0.4), nx=4)   # top head to the vcc feed
        rect("M2", x - 0.5, y + 8.78, x + 0.5, y + 12.0)
    place(R_C1, C + 0.85, y + 3.0)                            # Rc1: vcc - vcas
    place(R_C2, C - 1.35, y + 3.0)                            # Rc2: vcas - dk
    rect("M1", C - 1.33, y + 2.59, C + 1.33, y + 2.85)
    stack(C, y + 2.72, 1, 3)
    via(1, C + 1.1, y + 9.48)
    rect("M2", C + 0.95, y + 9.33, C + 1.25, y + 11.5)
    rect("M2", XOUTN - 0.5, y + 11.0, XOUTP + 0.5, y + 12.0)  # vcc (1 um)
    label("M2", "vcc", C, y + 11.5, 1.0, 1.0)
    stack(C - 1.1, y + 10.48, 1, 3)                           # dk, Metal3 to the diode, above the
    rect("M3", C - 1.25, y + 10.33, C - 0.95, y + 12.15)      # summing lines' ends (no crossing)
    rect("M3", XQD - 1.65, y + 11.85, C - 0.95, y + 12.15)
    rect("M3", XQD - 1.65, y + 6.35, XQD - 1.35, y + 12.15)
    npn(XQD, y + 6.5)                                         # Qd, collector and base joined
    rect("M1", XQD - 1.8, y + 5.24, XQD - 0.9, y + 7.75)
    stack(XQD - 1.5, y + 6.5, 1, 3)
    rect("M2", XQD - 0.15, y + 0.65, XQD + 0.15, y + 6.5)     # its emitter to vss
    via(1, XQD, y + 0.65)
    # capacitors: Ci_n, Ci_p (8.2 x 8.2) and Cc (13 x 13); bottom plates (Metal5) on vss
    yc = y + 13.0
    place(C_INT, XOUTN - 3.4, yc)
    place(C_INT, XOUTP - 4.8, yc)
    place(C_CAS, C + 12.0, yc)
    for x in (XOUTN, XOUTP, C + 14.0):                        # top plates' taps, down to Metal4
        rect("TM1", x - 0.82, yc - 2.5, x + 0.82, yc + 0.5)
        rect("TV1", x - 0.21, yc - 2.01, x + 0.21, yc - 1.59)
        rect("M5", x - 0.4, yc - 2.2, x + 0.4, yc - 1.4)
        via(4, x, yc - 1.8)
    rect("M4", C + 13.85, yc - 1.8, C + 14.15, yc - 0.35)
    rect("M4", C - 0.15, yc - 0.65, C + 14.15, yc - 0.35)     # vcas tap
    via(3, C, yc - 0.5)
    # decoupling: vdd (30 x 12 um) and vb (8 x 8 um), bottom plates on the vss plate's bus
    xdd, xdb = XB - 34.0, XB - 48.0
    place(C_DVDD, xdd, yc)
    place(C_DVB, xdb, yc)
    for x0, w, xt, ytap, lo in ((xdd, 30.0, XB + 3.2, yc - 3.0, 2), (xdb, 8.0, XB + 0.45, yc - 7.0, 3)):
        rect("TM1", x0 + 1.0, ytap - 1.0, x0 + w - 1.0, yc + 1.0)   # top plate's tap, TopMetal1 (2 um) to the bus
        rect("TM1", x0 + 1.0, ytap - 1.0, xt + 1.0, ytap + 1.0)
        rect("TV1", xt - 0.21, ytap - 0.21, xt + 0.21, ytap + 0.21)
        rect("M5", xt - 0.4, ytap - 0.4, xt + 0.4, ytap + 0.4)
        stack(xt, ytap, lo, 5)
    rect("M5", XOUTN - 4.0, yc + 14.5, XB + 2.4, yc + 15.5)
    rect("M5", XOUTN - 4.0, yc + 8.0, XOUTN + 5.4, yc + 15.5)
    rect("M5", XOUTP - 5.4, yc + 8.0, XOUTP + 4.0, yc + 15.5)
    rect("M5", C + 12.0, yc + 13.0, C + 25.0, yc + 15.5)
    rect("M5", xdb, yc + 8.0, xdd + 29.0, yc + 15.5)
    stack(XB + 1.8, yc + 15.0, 2, 5)

    ly.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rotator.py OUT.gds")
    main(sys.argv[1])
