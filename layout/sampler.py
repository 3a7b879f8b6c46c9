#!/usr/bin/env python3
"""sampler.py OUT.gds: the drawn data and edge sampler (circuits/sampler.sp), from the kit's own cells.

Run with $PYTHON_EXE (it has the klayout module); `make layout` writes build/layout/sampler.gds. Every device
is a kit cell: npn13G2 from the kit's sg13g2_pr.gds (the cell that the DRC deck accepts, as layout/rotator.py
takes it), and rppd and ptap1 from the kit's PCell library SG13_dev. The script places them at hand-chosen
coordinates and draws the wires as straight rectangles. Units: um.
The devices' sizes are those of circuits/sampler.sp, whose header ("Sizes and why") gives their reasons:
every HBT Nx=1 (the data pair is the shared bus's load), the master's loads rppd 1 x 1.35 um and its tail's
emitter resistor 2 x 1.51 um (0.6 mA), the slave's 1 x 2.97 um and 2 x 3.93 um (0.3 mA). The layout adds the
substrate ties and the wires.

Floorplan (x to the right, y up; not to scale). The slave is the master's latch turned by 180 degrees
about the middle of the shared vcc rail, so both latches are mirrored about one differential axis, x = 0,
and the master's outputs reach the slave's data pair across that rail.

   y 63.8 ============ vss rail (Metal1), ptap1 row ================================  qp (x -15.2)  qn (+15.2)
          |            slave Re 2 x 3.93 under its tail Qtail                   |
   ptap1  |     Qch(ckn)  x -4          Qct(ckp)  x +4                           |  ptap1
   strip  |  Qdn(mn) Qhn      | Qhp  Qdp(mp)      slave quad, x -12 -4 | 4 12   |  strip
          |     Rlp 1 x 2.97      Rln 1 x 2.97                                  |
   y 29.9 ============ vcc rail (Metal1, 2 um), pin vcc at the left edge ==========
          |     Rln 1 x 1.35      Rlp 1 x 1.35                                  |
          |  Qdp(dp) Qhp      | Qhn  Qdn(dn)      master quad, y 22.6           |
          |     Qct(ckn)  x -4          Qch(ckp)  x +4        clock pair, y 15.1 |
          |               Qtail (vb)                          tail, y 7.6       |
          |               Re 2 x 1.51                                           |
   y 0    ============ vss rail (Metal1, 1.4 um), ptap1 row; pins dp ckn vb ckp dn vss ===========
          x -17.5                                 x 0                                      x +17.5

 Vertical lines (the same in both latches, mirrored about x = 0; p side on the left at the input):
   Metal3 x -13.6: dp from the bottom edge to the master's Qdp base; above the master's quad, mn from
                   the master's left collectors to the slave's Qdn base (x +13.6 mirrors it: dn, mp)
   Metal3 x -15.2: qp from the slave's collectors to the top edge (x +15.2: qn)
   Metal3 x -6.5 / +6.5: ckn / ckp from the bottom edge to the slave's clock pair; each latch's clock
                   bases reach them on Metal2 stubs of 1.9 um, so ckp and ckn have the same wire
   Metal5 x 0: vb, bottom edge to both tails' bases
   Metal2 x -17 / +17: vss, the two rails joined along both edges, over the ptap1 strips
 A latch (master coordinates; the slave turned): the quad in one row, data pair outside (x -+ 12), hold
 pair inside (x -+ 4), the clock pair under the hold pair, the tail on the axis under it, its emitter
 resistor on the axis under the tail, the loads at x -+ 8 over the quad. Nets:
   collectors: a Metal1 strap over each side's two collector bars (qn left, qp right), 1.2 um tall,
               and a Metal1 riser 1.2 um wide up to its load
   hold pair crossed: Qhp's base on Metal2 at base height to x +1.2, up Metal3 to the right strap; Qhn's
               base down Metal1, along Metal3 0.76 um lower to x -1.2, up to the left strap
   ed (data pair emitters, Qct's collector): a Metal4 bar over the quad, Qct's riser on Metal4
   eh (hold pair emitters, Qch's collector): a Metal2 bar between the inner emitters, Qch's riser on
               Metal2 at x +2.25
   ec (clock pair emitters, the tail's collector): a Metal2 bar and a Metal2 drop on the axis
   et (the tail's emitter, Re's top head): Metal2 drops at x -+ 1.6, two via1 each, to the head's Metal1
 Substrate ties: a ptap1 row on each vss rail (1 x 1 um at x -+ 3, 5.5, 8, 14.5), a ptap1 strip 1 um wide at
 x -+ 17 along each latch from its rail past its quad, and one 2 um wide at x -+ 10.5 .. 12.5 from the rail
 to 0.87 um under the data pair's cells (beside the clock pair, 4 um from the data pair): the HBTs have
 ties on three sides, and the quad's inner devices are the farthest, about 7.6 um from a tie.

 Current density (SG13G2 Process Specification, section 2.15 "Maximum Current Densities", 11 years at
 105 C: Metal1 0.36 mA for w 0.16 .. 0.36 um, else 1 mA/um; Metal2 to Metal5 0.6 mA for w 0.2 .. 0.3 um,
 else 2 mA/um; Contact 0.3 mA each; Via1 to Via4 0.4 mA each; rppd 1.2 mA/um of width). Every wire and via
 on a tail current's path is drawn for the whole tail current, as a switched pair carries it (master
 0.6 mA, slave 0.3 mA, both latches drawn alike for 0.6 mA), at most 70 % of the rule:
   Metal1: the quad's collector straps 1.2 um tall and the load risers 1.2 um wide, 50 %; Qch's strap
   (1.09 um, its current flowing along it to the vias), 55 %; Qct's and the tail's straps (current up
   through 1.85 um), 32 %; Re's head strap 1.0 um, 0.3 mA a side, 30 %; vcc rail 2 um (0.9 mA at most
   left of the loads), 45 %; vss rail 1.4 um: 0.6 mA from the master's Re and at most 0.3 mA from the
   slave's edge lines between Re and the pin, 0.9 mA, 64 % (54 % with the slave's current split evenly)
   Metal2 bars and drops 0.6 um wide (ec, eh): 0.5 mA/um of 2, 50 %; et drops 0.5 um, 0.3 mA each, 30 %;
   vss edge lines 0.6 um (the slave's 0.3 mA), 25 %. Metal4: the ed bar 0.6 um, 50 %
   Vias: three in a row on every 0.6 mA path (0.2 mA each, 50 %), two on each et drop (0.15 mA, 38 %)
 The widest density left: 64 % of the rule, the vss rail between the master's Re and the pin in the
 worst split; 55 % elsewhere (Qch's strap). The rppd loads carry 0.6 mA in 1 um of width (50 % of
 1.2 mA/um) and Re 0.3 mA/um (25 %); the kit cells' own contacts, bars and vias (npn13G2's, rppd's heads)
 are the kit's and not redrawn.
 The signal lines (bases, data, clocks, vb) carry base currents (microamps) and are 0.2 to 0.4 um wide.
"""
import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/sampler.py: PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LAYERS = {"M1": (8, 0), "M2": (10, 0), "V1": (19, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
          "M4": (50, 0), "V4": (66, 0), "M5": (67, 0)}
PIN = {"M1": (8, 2), "M3": (30, 2), "M5": (67, 2)}
TEXT = {"M1": (8, 25), "M3": (30, 25), "M5": (67, 25)}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("sampler")
li = {k: ly.layer(*v) for k, v in LAYERS.items()}


def um(v):
    return int(round(v * 1000))


def pcell(name, **params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        sys.exit("sampler.py: the kit has no PCell %s" % name)
    return c


pr = pya.Layout()
pr.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(pr.cell("npn13G2"))
PTAP = pcell("ptap1", w="1u", l="1u")

# Geometry of a latch (master coordinates: x = 0 the differential axis, y = 0 the vss rail's bottom edge)
XD, XH = 12.0, 4.0      # data pair at x -+ 12, hold pair and clock pair at x -+ 4
XL = 8.0                # loads at x -+ 8
XCK = 6.5               # clock lines
XIN = 13.6              # input column (dp / dn); the master's outputs rise on it too
XOUT_S = 15.2           # the slave's output column (qp / qn)
XSS = 17.0              # vss edge lines and ptap1 strips
XC = 1.2                # the hold pair's cross: Qhp's base (qp) rises at x +XC to the right strap (qp),
                        # Qhn's base (qn) at -XC to the left strap (qn)
XE = 17.5               # half width of the rails
PITCH = 7.5             # rows of HBTs
RAIL = 1.4              # vss rail height
YR0 = 1.75              # bottom of Re's body (its lower head sits on the rail)


class Latch:
    """One sampler_latch drawn in master coordinates and placed by a transformation (the master as is,
    the slave turned by 180 degrees about the middle of the vcc rail)."""

    def __init__(self, name, rl, rel, trans, slave):
        self.name, self.rl, self.rel, self.t, self.slave = name, rl, rel, trans, slave
        self.yt = YR0 + rel + 0.61 + 0.4 + 3.33       # tail row: 0.4 um between Re's pSD and the npn's
        self.yk = self.yt + PITCH
        self.yq = self.yk + PITCH
        self.yl0 = self.yq + 3.78 + 0.4 + 0.61        # loads' bodies start 0.4 um above the quad's cells
        self.h = self.yl0 + rl + 1.13                 # the middle of the vcc rail

    # drawing in latch coordinates
    def rect(self, layer, x1, y1, x2, y2):
        b = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        top.shapes(li[layer]).insert(b.transformed(self.t))

    def place(self, cell, x, y):
        top.insert(pya.CellInstArray(cell.cell_index(), self.t * pya.Trans(0, False, um(x), um(y))))

    def via(self, n, x, y, lo=(0.4, 0.4), hi=(0.4, 0.4)):
        """Via n (1: Metal1-2 .. 4: Metal4-5), 0.19 um square at (x, y), with pads (w, h) below and above."""
        self.rect("V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer, (w, h) in (("M%d" % n, lo), ("M%d" % (n + 1), hi)):
            self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def vias(self, n, xs, y, pad=True):
        """A row of via n at the xs (0.45 um apart), with 1.4 x 0.5 um pads (Metal n and n + 1) unless the
        metal there is drawn already."""
        for x in xs:
            self.rect("V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad:
            x1, x2 = min(xs) - 0.25, max(xs) + 0.25
            for layer in ("M%d" % n, "M%d" % (n + 1)):
                self.rect(layer, x1, y - 0.25, x2, y + 0.25)

    def npn(self, x, y):
        """npn13G2 centred at (x, y): emitter Metal2 box x -+ 0.925, y -0.785 .. 0.77; base bar Metal1
        y -1.26 .. -1.02 (x -+ 0.975); collector bar y 1.01 .. 1.25 (x -+ 0.925)."""
        self.place(NPN, x, y)

    def draw(self):
        yt, yk, yq, yl0, h, rel, rl = self.yt, self.yk, self.yq, self.yl0, self.h, self.rel, self.rl
        # devices
        for x in (-XD, -XH, XH, XD):
            self.npn(x, yq)                               # Qdp, Qhp, Qhn, Qdn
        self.npn(-XH, yk)                                 # Qct (data pair's clock device)
        self.npn(XH, yk)                                  # Qch (hold pair's)
        self.npn(0.0, yt)                                 # Qtail
        self.place(pcell("rppd", w="2u", l="%gu" % rel, b=0), -1.0, YR0)              # Re
        for x in (-XL, XL):                                                           # Rln, Rlp
            self.place(pcell("rppd", w="1u", l="%gu" % rl, b=0), x - 0.5, yl0)

        # vss rail, its ptap1 row, the ptap1 strips along the sides
        self.rect("M1", -XE, 0.0, XE, RAIL)
        for s in (-1, 1):
            for x in (3.0, 5.5, 8.0, 14.5):
                self.place(PTAP, s * x - 0.5, 0.2)
            self.place(pcell("ptap1", w="1u", l="%gu" % round(yq + 3.2, 3)), s * XSS - 0.5, 0.2)
            # a 2 um strip in the outer column under the data pair, from the rail to 0.87 um under the
            # data pair's cell: ties beside the clock pair and within 4 um of the data pair
            self.place(pcell("ptap1", w="2u", l="%gu" % round(yk + 3.3, 3)), s * 11.5 - 1.0, 0.2)
            self.rect("M2", s * XSS - 0.3, 0.0, s * XSS + 0.3, h)                       # vss edge line
            for y in (0.4, 0.95):
                self.via(1, s * XSS, y, lo=(0.4, 0.4), hi=(0.6, 0.4))

        # Re: lower head to the rail; upper head strap and the tail's emitter drops (et)
        self.rect("M1", -1.0, 0.0, 1.0, YR0 - 0.13)
        yh = YR0 + rel + 0.13
        self.rect("M1", -1.9, yh, 1.9, yh + 1.0)
        for s in (-1, 1):
            self.rect("M2", s * 0.925, yt - 0.3, s * 1.85, yt + 0.3)
            self.rect("M2", s * 1.35, yh + 0.05, s * 1.85, yt + 0.3)
            for y in (yh + 0.3, yh + 0.75):
                self.rect("V1", s * 1.6 - 0.095, y - 0.095, s * 1.6 + 0.095, y + 0.095)

        # vb: Metal5 on the axis, stacked down to the tail's base bar
        self.via(1, 0.0, yt - 1.14, lo=(0.4, 0.24), hi=(0.8, 0.2))     # 0.8 x 0.2: Metal2's least area
        self.via(2, 0.0, yt - 1.14, lo=(0.8, 0.2), hi=(0.4, 0.4))
        self.via(3, 0.0, yt - 1.14)
        self.via(4, 0.0, yt - 1.14)
        self.rect("M5", -0.2, yt - 1.34 if self.slave else 0.0, 0.2, h)

        # ec: the tail's collector up a Metal2 drop on the axis to the clock pair's emitter bar
        self.rect("M1", -0.925, yt + 1.01, 0.925, yt + 2.1)
        self.vias(1, (-0.45, 0.0, 0.45), yt + 1.6)
        self.rect("M2", -0.3, yt + 1.35, 0.3, yk)
        self.rect("M2", -XH + 0.925, yk - 0.3, XH - 0.925, yk + 0.3)

        # clock bases: Metal2 stubs to the clock lines (Metal3 at x -+ 6.5)
        for s in (-1, 1):
            self.via(1, s * (XH + 0.6), yk - 1.14, lo=(0.4, 0.24), hi=(0.4, 0.2))
            self.rect("M2", s * (XH + 0.4), yk - 1.24, s * (XCK + 0.2), yk - 1.04)
            self.via(2, s * XCK, yk - 1.14, lo=(0.4, 0.2), hi=(0.3, 0.4))
            self.rect("M3", s * XCK - 0.15, yk - 1.34 if self.slave else 0.0, s * XCK + 0.15, h)

        # ed: Qct's collector up Metal4 to the bar over the quad that joins the data pair's emitters
        self.rect("M1", -XH - 0.925, yk + 1.01, -XH + 0.925, yk + 2.1)
        xs = (-XH - 0.45, -XH, -XH + 0.45)
        self.vias(1, xs, yk + 1.6)
        self.vias(2, xs, yk + 1.6)
        self.vias(3, xs, yk + 1.6)
        self.rect("M4", -XH - 0.7, yk + 1.35, -XH + 0.7, yq + 0.3)
        for s in (-1, 1):
            xs = (s * XD - 0.45, s * XD, s * XD + 0.45)
            for x in xs:                                   # via2 on the npn's emitter box
                self.rect("V2", x - 0.095, yq - 0.095, x + 0.095, yq + 0.095)
            self.rect("M3", s * XD - 0.7, yq - 0.3, s * XD + 0.7, yq + 0.3)
            for x in xs:
                self.rect("V3", x - 0.095, yq - 0.095, x + 0.095, yq + 0.095)
        self.rect("M4", -XD - 0.7, yq - 0.3, XD + 0.7, yq + 0.3)

        # eh: Qch's collector, a strap to x 1.95 and a Metal2 riser to the bar between the hold pair's emitters
        self.rect("M1", 1.95, yk + 1.01, XH + 0.925, yk + 2.1)
        self.vias(1, (2.25, 2.7, 3.15), yk + 1.6)
        self.rect("M2", 1.95, yk + 1.35, 2.55, yq)
        self.rect("M2", -XH + 0.925, yq - 0.3, XH - 0.925, yq + 0.3)

        # collector straps (qn left, qp right) and the loads' risers; the vcc rail
        xo = XOUT_S if self.slave else XIN
        for s in (-1, 1):
            self.rect("M1", s * 1.0, yq + 1.01, s * (xo + 0.2), yq + 2.21)
            self.rect("M1", s * XL - 0.6, yq + 2.0, s * XL + 0.6, yl0 - 0.13)
        self.rect("M1", -XE, yl0 + rl + 0.13, XE, h)

        # hold pair crossed. Qhp's base (qp) on Metal2 at its bar's height to x +1.2, up Metal3 to the right
        # strap; Qhn's base (qn) down Metal1 to y -1.9, on Metal3 to x -1.2, up to the left strap.
        self.via(1, -XH + 0.6, yq - 1.14, lo=(0.4, 0.24), hi=(0.4, 0.2))
        self.rect("M2", -XH + 0.4, yq - 1.24, XC + 0.2, yq - 1.04)
        self.via(2, XC, yq - 1.14, lo=(0.4, 0.2), hi=(0.3, 0.4))
        self.rect("M3", XC - 0.15, yq - 1.34, XC + 0.15, yq + 1.6)
        self.rect("M1", XH - 0.75, yq - 2.1, XH - 0.45, yq - 1.02)
        self.via(1, XH - 0.6, yq - 1.9)
        self.via(2, XH - 0.6, yq - 1.9, hi=(0.4, 0.2))
        self.rect("M3", -XC - 0.15, yq - 2.0, XH - 0.4, yq - 1.8)
        self.rect("M3", -XC - 0.15, yq - 2.0, -XC + 0.15, yq + 1.6)
        for x in (-XC, XC):
            self.via(2, x, yq + 1.6, hi=(0.3, 0.4))
            self.via(1, x, yq + 1.6)

        # data bases: each bar drawn out to the input column (Metal3 at x -+ 13.6)
        for s in (-1, 1):
            self.rect("M1", s * (XIN + 0.2), yq - 1.26, s * (XD + 0.9), yq - 1.02)
            self.via(1, s * XIN, yq - 1.14, lo=(0.4, 0.24), hi=(0.8, 0.2))
            self.via(2, s * XIN, yq - 1.14, lo=(0.8, 0.2), hi=(0.3, 0.4))
            if self.slave:       # the master's outputs come down the same column from the vcc rail
                self.rect("M3", s * XIN - 0.15, yq - 1.34, s * XIN + 0.15, h)
            else:                # from the bottom edge
                self.rect("M3", s * XIN - 0.15, 0.0, s * XIN + 0.15, yq - 0.94)
        # outputs: the master's up its input column to the slave; the slave's down its own to its vss edge
        for s in (-1, 1):
            self.via(1, s * xo, yq + 1.6)
            self.via(2, s * xo, yq + 1.6, hi=(0.3, 0.4))
            if self.slave:
                self.rect("M3", s * xo - 0.15, 0.0, s * xo + 0.15, yq + 1.8)
            else:
                self.rect("M3", s * xo - 0.15, yq + 1.4, s * xo + 0.15, h)


def label(layer, text, x, y, w=0.2, h=0.2):
    """A port: a pin shape on the metal's pin purpose and its text on the text purpose, over drawn metal."""
    top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(um(x - w / 2), um(y - h / 2), um(x + w / 2), um(y + h / 2)))
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def main(out):
    master = Latch("master", rl=1.35, rel=1.51, trans=pya.Trans(), slave=False)
    hm = master.h
    probe = Latch("slave", rl=2.97, rel=3.93, trans=pya.Trans(), slave=True)
    ht = hm + probe.h
    slave = Latch("slave", rl=2.97, rel=3.93, trans=pya.Trans(2, False, 0, um(ht)), slave=True)
    master.draw()
    slave.draw()
    label("M3", "dp", -XIN, 0.3)
    label("M3", "dn", XIN, 0.3)
    label("M3", "ckn", -XCK, 0.3)
    label("M3", "ckp", XCK, 0.3)
    label("M5", "vb", 0.0, 0.3)
    label("M1", "vss", -10.0, 0.7)
    label("M1", "vcc", -XE + 0.6, hm)
    label("M3", "qp", -XOUT_S, ht - 0.3)
    label("M3", "qn", XOUT_S, ht - 0.3)
    ly.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sampler.py OUT.gds")
    main(sys.argv[1])
