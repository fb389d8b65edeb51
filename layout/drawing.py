"""Drawing primitives of the oscillator's layout, with klayout.db"""

import klayout.db as db

# GDS layers of the kit (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
RPM = (86, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

GRID = 0.005  # manufacturing grid


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Block:
    """One cell and the drawing primitives that work on it."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, ld):
        if ld not in self.layers:
            self.layers[ld] = self.ly.layer(ld[0], ld[1])
        return self.layers[ld]

    def box(self, ld, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(ld)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, ld, x, y, text):
        self.cell.shapes(self.layer(LABEL[ld])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        # the pin purpose, so that every tool reads it as a port
        pin = (ld[0], 16)
        self.cell.shapes(self.layer(pin)).insert(
            db.DBox(snap(x) - 0.07, snap(y) - 0.07, snap(x) + 0.07, snap(y) + 0.07))

    # ---- cuts -------------------------------------------------------------
    def cuts(self, ld, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred in it."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        # the first cut is snapped and the rest follow at the exact pitch, so
        # that rounding never brings two cuts closer than the spacing
        ox = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
        oy = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * pitch
                y = oy + j * pitch
                self.box(ld, x, y, x + size, y + size)

    # ---- vias between metals, each a stack from the lower to the upper layer
    def via(self, lower, upper, x, y, nx=1, ny=1):
        """A via stack centred at (x, y), nx by ny cuts; returns its landing pads as (layer, box)."""
        order = [LI, M1, M2, M3, M4, M5]
        i0, i1 = order.index(lower), order.index(upper)
        pads = []
        for k in range(i0, i1):
            lo, hi = order[k], order[k + 1]
            cut, size, space, enc_lo, enc_hi = {
                LI: (MCON, 0.17, 0.19, 0.08, 0.06),    # mcon: li 0.08 all round, met1 0.03 / 0.06
                M1: (VIA1, 0.15, 0.17, 0.085, 0.085),  # via: met1 0.055 / 0.085, met2 0.055 / 0.085
                M2: (VIA2, 0.20, 0.20, 0.085, 0.065),  # via2: met2 0.04 / 0.085, met3 0.065
                M3: (VIA3, 0.20, 0.20, 0.09, 0.065),   # via3: met3 0.06 / 0.09, met4 0.065
                M4: (VIA4, 0.80, 0.80, 0.19, 0.31),    # via4: met4 0.19, met5 0.31
            }[lo]
            wx = nx * size + (nx - 1) * space
            wy = ny * size + (ny - 1) * space
            cx1, cy1 = x - wx / 2, y - wy / 2
            self.cuts(cut, cx1, cy1, cx1 + wx, cy1 + wy, size, space)
            pads.append((lo, self.pad(lo, cx1 - enc_lo, cy1 - enc_lo, cx1 + wx + enc_lo, cy1 + wy + enc_lo)))
            pads.append((hi, self.pad(hi, cx1 - enc_hi, cy1 - enc_hi, cx1 + wx + enc_hi, cy1 + wy + enc_hi)))
        return pads

    MIN_AREA = {LI: 0.0561, M1: 0.083, M2: 0.0676, M3: 0.24, M4: 0.24, M5: 4.0}

    def pad(self, ld, x1, y1, x2, y2):
        """A landing pad, widened about its centre to the layer's minimum area."""
        if ld == M5:
            # met5 is at least 1.6 wide either way (met5.1)
            gx, gy = max(0.0, 1.6 - (x2 - x1)) / 2, max(0.0, 1.6 - (y2 - y1)) / 2
            x1, y1, x2, y2 = x1 - gx, y1 - gy, x2 + gx, y2 + gy
        a = (x2 - x1) * (y2 - y1)
        need = self.MIN_AREA[ld] * 1.05
        if a < need:
            grow = (need / (y2 - y1) - (x2 - x1)) / 2  # widen along x only
            x1, x2 = x1 - grow - GRID, x2 + grow + GRID
        self.box(ld, x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def wire(self, ld, pts, w):
        """A Manhattan wire of width w through the points, square ends."""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError("wire %s is not Manhattan at %s" % (ld, (xa, ya)))
            self.box(ld, min(xa, xb) - w / 2, min(ya, yb) - w / 2,
                     max(xa, xb) + w / 2, max(ya, yb) + w / 2)

    # ---- devices -----------------------------------------------------------
    def mos(self, x0, y0, kind, wf, l, nf, strap=True):
        """A multi-finger transistor with its gates on a poly bar above the diffusion.

        Diffusion from (x0, y0), fingers of width wf and length l side by side
        along x. Source and drain columns alternate, the source first. Below
        the diffusion the source columns end on a met2 strap at ys and the
        drain columns on one at yd; the gate is a met1 bar at yg. Returns the
        coordinates of its terminals.
        """
        sd = 0.29  # contacted source or drain, licon 0.17 and 0.06 to the gate
        pitch = l + sd
        x1 = x0 + nf * pitch + sd
        y1 = y0 + wf
        p = kind.startswith("p")
        self.box(DIFF, x0, y0, x1, y1)
        self.box(PSDM if p else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind.endswith("lvt"):
            self.box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        if p:
            self.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        # gates and their bar
        for j in range(nf):
            gx1 = x0 + sd + j * pitch
            self.box(POLY, gx1, y0 - 0.13, gx1 + l, y1 + 0.185)
        bx1, bx2 = x0 + sd, x1 - sd
        if bx2 - bx1 < 0.33:
            mid = (bx1 + bx2) / 2
            bx1, bx2 = mid - 0.165, mid + 0.165
        # poly contacts 0.235 from p diffusion (licon.9 with psdm.5a), the same for n
        self.box(POLY, bx1, y1 + 0.14, bx2, y1 + 0.455)
        # poly and li enclose the gate contacts by 0.08 along the bar (licon.8a, li.5)
        self.cuts(LICON, bx1 + 0.08, y1 + 0.235, bx2 - 0.08, y1 + 0.405, 0.17, 0.17)
        self.box(NPC, bx1 - 0.05, y1 + 0.135, bx2 + 0.05, y1 + 0.505)
        self.box(LI, bx1, y1 + 0.235, bx2, y1 + 0.405)
        self.cuts(MCON, bx1 + 0.06, y1 + 0.235, bx2 - 0.06, y1 + 0.405, 0.17, 0.19)
        self.box(M1, bx1, y1 + 0.2, bx2, y1 + 0.44)
        yg = y1 + 0.32
        # source and drain columns
        ys = y0 - 0.45
        yd = y0 - 0.95
        cols = []
        for i in range(nf + 1):
            cx = x0 + sd / 2 + i * pitch
            cols.append(cx)
            self.cuts(LICON, cx - 0.085, y0 + 0.08, cx + 0.085, y1 - 0.08, 0.17, 0.17)
            self.box(LI, cx - 0.085, y0, cx + 0.085, y1)
            self.cuts(MCON, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06, 0.17, 0.19)
            if strap:
                yv = ys if i % 2 == 0 else yd  # sources on even columns
                self.box(M1, cx - 0.13, yv - 0.165, cx + 0.13, y1)
                self.cuts(VIA1, cx - 0.075, yv - 0.075, cx + 0.075, yv + 0.075, 0.15, 0.17)
            else:
                self.box(M1, cx - 0.13, y0, cx + 0.13, y1)
        if strap:
            self.box(M2, cols[0] - 0.165, ys - 0.15, cols[-1 if nf % 2 == 0 else -2] + 0.165, ys + 0.15)
            if nf >= 1:
                self.box(M2, cols[1] - 0.165, yd - 0.15, cols[-1 if nf % 2 == 1 else -2] + 0.165, yd + 0.15)
        return dict(x0=x0, x1=x1, y0=y0, y1=y1, ys=ys, yd=yd, yg=yg, gx=(bx1, bx2),
                    cols=cols, bottom=yd - 0.165, top=y1 + 0.505)

    def res(self, x0, y0, l, nseg):
        """A high-resistance poly resistor of width 0.35 in nseg straight segments
        of body length l, joined in series by met1 at alternate ends.

        Segment k lies at x = x0 + 0.8 k, its body from y0 to y0 + l.
        Returns the two end terminals on met1 as (x, y) points and the
        outline of its implant and marker layers.
        """
        pitch = 0.8
        for k in range(nseg):
            cx = x0 + k * pitch
            self.box(POLY, cx - 0.175, y0 - 2.08, cx + 0.175, y0 + l + 2.08)
            self.box(POLYRES, cx - 0.175, y0, cx + 0.175, y0 + l)
            for yb, yt in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
                self.box(LICON, cx - 0.095, yb, cx + 0.095, yt)
                self.box(LI, cx - 0.175, yb - 0.08, cx + 0.175, yt + 0.08)
                self.cuts(MCON, cx - 0.085, yb + 0.01, cx + 0.085, yt - 0.01, 0.17, 0.19)
                self.box(M1, cx - 0.125, yb - 0.055, cx + 0.125, yt + 0.05)
            if k + 1 < nseg:
                # join to the next segment: at the top after an even segment
                yj = y0 + l + 1.0 if k % 2 == 0 else y0 - 1.0
                self.box(M1, cx - 0.125, yj - 0.5, cx + pitch + 0.125, yj + 0.5)
        xe = x0 + (nseg - 1) * pitch
        self.box(NPC, x0 - 0.27, y0 - 2.175, xe + 0.27, y0 + l + 2.175)
        self.box(RPM, x0 - 0.635, y0 - 2.28, xe + 0.635, y0 + l + 2.28)
        self.box(PSDM, x0 - 0.635, y0 - 2.28, xe + 0.635, y0 + l + 2.28)
        a = (x0, y0 - 1.0)
        b = (xe, y0 + l + 1.0) if nseg % 2 == 1 else (xe, y0 - 1.0)
        return a, b, (x0 - 0.635, y0 - 2.28, xe + 0.635, y0 + l + 2.28)

    def mim(self, x0, y0, w, l, side="right"):
        """A MIM capacitor, top plate w by l from (x0, y0), on met3 below and met4 above.

        The bottom plate (met3) reaches 1.2 um out on one side, where a via2
        array takes it down to a met2 pad. Returns the top plate's met4 box, the
        met2 pad and the bottom plate's met3 box.
        """
        self.box(CAPM, x0, y0, x0 + w, y0 + l)
        self.cuts(VIA3, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.2)
        self.box(M4, x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
        e = 0.2
        if side == "right":
            bot = (x0 - e, y0 - e, x0 + w + 1.2, y0 + l + e)
            pad = (x0 + w + 0.3, y0, x0 + w + 1.05, y0 + l)
        elif side == "left":
            bot = (x0 - 1.2, y0 - e, x0 + w + e, y0 + l + e)
            pad = (x0 - 1.05, y0, x0 - 0.3, y0 + l)
        elif side == "bottom":
            bot = (x0 - e, y0 - 1.2, x0 + w + e, y0 + l + e)
            pad = (x0, y0 - 1.05, x0 + w, y0 - 0.3)
        else:
            bot = (x0 - e, y0 - e, x0 + w + e, y0 + l + 1.2)
            pad = (x0, y0 + l + 0.3, x0 + w, y0 + l + 1.05)
        self.box(M3, *bot)
        self.cuts(VIA2, pad[0] + 0.065, pad[1] + 0.065, pad[2] - 0.065, pad[3] - 0.065, 0.2, 0.2)
        self.box(M2, *pad)
        return (x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1), pad, bot

    def ring(self, x1, y1, x2, y2, kind):
        """A guard ring of tap, 0.29 wide, inside the box; 'n' is an ntap ring in nwell.

        li and met1 run over the whole ring."""
        t = 0.29
        imp = NSDM if kind == "n" else PSDM
        sides = ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
                 (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t))
        for k, bx in enumerate(sides):
            self.box(TAP, *bx)
            self.box(imp, bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)
            self.box(LI, *bx)
            self.box(M1, *bx)
            # keep every side's cuts 0.2 clear of the corners (licon.7, li.5)
            cb = (bx[0] + 0.2, bx[1], bx[2] - 0.2, bx[3]) if k < 2 else (bx[0], bx[1] + 0.2, bx[2], bx[3] - 0.2)
            self.cuts(LICON, cb[0] + 0.06, cb[1] + 0.06, cb[2] - 0.06, cb[3] - 0.06, 0.17, 0.17)
            self.cuts(MCON, cb[0] + 0.06, cb[1] + 0.06, cb[2] - 0.06, cb[3] - 0.06, 0.17, 0.19)
        if kind == "n":
            self.box(NWELL, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
