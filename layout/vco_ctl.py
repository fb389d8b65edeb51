"""Oscillator control cell"""

import sys

import drawing as draw

W = 87.2
H = 60.0
PAD = 1.4
# Keep the converter resistor at 18 um or more, or at 14 um or less, because its top
# contact otherwise lands on the vss bar at y = 20.2 and shorts st to vss.
TUNE_RES_L = 19


class Flip(draw.Block):
    """The primitives of a Block, drawn mirrored about y = axis into the same cell."""

    def __init__(self, base, axis):
        self.ly, self.cell, self.layers = base.ly, base.cell, base.layers
        self.axis = axis

    def box(self, ld, x1, y1, x2, y2):
        super().box(ld, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2)


def mos_down(b, x0, yb, kind, wf, l, nf, strap=True):
    """A transistor with its gate bar below the diffusion and its straps above."""
    m = Flip(b, yb + wf / 2).mos(x0, yb, kind, wf, l, nf, strap)
    top = yb + wf
    return dict(m, y0=yb, y1=top, ys=top + 0.45, yd=top + 0.95, yg=yb - 0.32)


def res_up(b, x0, yb, l, nseg):
    """A poly resistor whose free ends are at the top of its body."""
    a, e, _ = Flip(b, yb + l / 2).res(x0, yb, l, nseg)
    return (a[0], 2 * yb + l - a[1]), (e[0], 2 * yb + l - e[1])


def stack(b, lower, upper, x, y):
    """One cut on every level from lower to upper, with square pads.

    Meant for places where a wire of the end layer runs over the stack, so
    the pads need no widening to minimum area."""
    order = [draw.LI, draw.M1, draw.M2, draw.M3]
    rules = {draw.LI: (draw.MCON, 0.17, 0.08, 0.06), draw.M1: (draw.VIA1, 0.15, 0.085, 0.085),
             draw.M2: (draw.VIA2, 0.20, 0.085, 0.065)}
    for k in range(order.index(lower), order.index(upper)):
        cut, size, enc_lo, enc_hi = rules[order[k]]
        h = size / 2
        b.box(cut, x - h, y - h, x + h, y + h)
        e = h + enc_lo
        b.box(order[k], x - e, y - e, x + e, y + e)
        e = h + enc_hi
        b.box(order[k + 1], x - e, y - e, x + e, y + e)


def tap_cuts(b, x1, y1, x2, y2):
    """Contacts along a tap bar, kept 0.2 um clear of both of its ends.

    The clearance keeps them spaced from the contacts of a ring or bar it joins."""
    if y2 - y1 > x2 - x1:
        y1, y2 = y1 + 0.2, y2 - 0.2
    else:
        x1, x2 = x1 + 0.2, x2 - 0.2
    b.cuts(draw.LICON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.17)
    return x1, y1, x2, y2


def strip(b, x1, y1, x2, y2):
    """A p tap bar on vss, li and met1 over it."""
    b.box(draw.TAP, x1, y1, x2, y2)
    b.box(draw.PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    b.box(draw.LI, x1, y1, x2, y2)
    b.box(draw.M1, x1, y1, x2, y2)
    c = tap_cuts(b, x1, y1, x2, y2)
    b.cuts(draw.MCON, c[0] + 0.06, c[1] + 0.06, c[2] - 0.06, c[3] - 0.06, 0.17, 0.19)


def well_ring(b, x1, y1, x2, y2):
    """An n tap ring in its own nwell, with li over it and no met1.

    Without met1 on it the ring lets gate and drain links on met1 cross."""
    t = 0.29
    sides = ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
             (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t))
    for k, s in enumerate(sides):
        b.box(draw.TAP, *s)
        b.box(draw.NSDM, s[0] - 0.125, s[1] - 0.125, s[2] + 0.125, s[3] + 0.125)
        b.box(draw.LI, *s)
        if k < 2:
            tap_cuts(b, *s)
        else:
            b.cuts(draw.LICON, s[0] + 0.06, s[1] + 0.26, s[2] - 0.06, s[3] - 0.26, 0.17, 0.17)
    b.box(draw.NWELL, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def port(b, ports, labels, net, x1, y1, x2, y2):
    """A met3 port pad."""
    b.box(draw.M3, x1, y1, x2, y2)
    ports.setdefault(net, []).append((x1, y1, x2, y2))
    if labels and len(ports[net]) == 1:
        b.label(draw.M3, (x1 + x2) / 2, (y1 + y2) / 2, net)


def pad_at(b, ports, labels, net, x, y):
    """A square port pad centred at (x, y)."""
    h = PAD / 2
    port(b, ports, labels, net, x - h, y - h, x + h, y + h)


def draw_ctl(ly, labels=False):
    """Draw vco_ctl into ly; return the cell and its met3 port pads by net."""
    b = draw.Block(ly, "vco_ctl")
    ports = {}
    m1, m2, m3 = draw.M1, draw.M2, draw.M3

    # tie the substrate with a ring and bars between the blocks
    b.ring(0.125, 0.125, W - 0.125, H - 0.125, "p")
    strip(b, 52.6, 0.415, 52.89, H - 0.415)
    strip(b, 9.4, 0.415, 9.69, 54.6)
    strip(b, 55.0, 20.2, 76.8, 20.49)
    b.box(m1, 52.89, 20.2, 55.0, 20.49)
    strip(b, 58.3, 37.0, 70.5, 37.29)
    b.box(m1, 52.89, 37.0, 58.3, 37.29)

    # draw the filter resistors with their free ends at the top
    yr, lr = 3.2, 50.0
    en_end, den_end = res_up(b, 2.2, yr, lr, 8)
    vcasf_end, vcas_end = res_up(b, 11.3, yr, lr, 20)
    # xrflt ends on pfg at its right, beside the vss bar and away from xrdel
    pfd_end, pfg_end = res_up(b, 27.3, yr, lr, 30)
    # merge the npc of the two resistors side by side, which would sit 0.26 um
    # apart, and fill the 0.38 um implant gap to the ring, right at its limit
    b.box(draw.NPC, 26.5 + 0.27, yr - 2.175, 27.3 - 0.27, yr + lr + 2.175)
    b.box(draw.PSDM, 1.5, 0.5, 51.2, 1.0)

    # lift every resistor end onto a via
    ye = 55.6
    for x, _ in (en_end, den_end, vcasf_end, vcas_end, pfd_end, pfg_end):
        b.box(m1, x - 0.125, yr + lr + 2.0, x + 0.125, ye)
    stack(b, m1, m2, en_end[0], ye)
    for x, _ in (den_end, vcasf_end, vcas_end, pfd_end, pfg_end):
        stack(b, m1, m3, x, ye)
    en_end, den_end, vcasf_end, vcas_end, pfd_end, pfg_end = [
        (e[0], ye) for e in (en_end, den_end, vcasf_end, vcas_end, pfd_end, pfg_end)]

    # place the converter with its gate bar on the bottom edge
    nt = mos_down(b, 55.2, 2.6, "nlvt", 16, 1, 16)

    # place the converter resistor on its left, the reference resistor on its right
    b.res(53.8, yr, TUNE_RES_L, 1)
    b.res(78.4, yr, 30, 1)
    for x in (53.8, 78.4):
        b.box(m1, x - 0.125, 0.2, x + 0.125, yr - 1.9)
    # merge the converter resistor's implant with the bar's and the ring's
    b.box(draw.PSDM, 52.9, 0.92, 53.2, yr + TUNE_RES_L + 2.28)
    b.box(draw.PSDM, 53.0, 0.5, 54.5, 1.0)
    b.box(draw.PSDM, 77.7, 0.5, 79.1, 1.0)

    # place the reference and cascode transistors above the converter
    ne = b.mos(56.0, 22.0, "n", 2, 0.15, 2)
    off_ref = b.mos(70.0, 22.0, "n", 0.42, 0.15, 1)
    m1d = b.mos(71.1, 22.0, "nlvt", 2, 1, 4)
    # join the two n implants, which would sit 0.12 um apart
    b.box(draw.NSDM, off_ref["x1"], off_ref["y0"] - 0.125, m1d["x0"], off_ref["y1"] + 0.125)
    dc = b.mos(67.0, 26.5, "nlvt", 8, 0.5, 5)
    m2d = b.mos(72.4, 26.5, "nlvt", 8, 0.5, 4)

    # place the bias mirror, its matched pair side by side
    mbm = b.mos(79.8, 2.2, "n", 2, 2, 1)
    mb = b.mos(83.2, 2.2, "n", 2, 2, 1)
    ncb = b.mos(81.4, 6.6, "n", 8, 2, 1)

    # place the start-up pfets in a vdd well and the gate nfets below
    xs = [59.2, 61.2, 63.2, 65.2, 67.2, 69.2]
    yn, yp = 38.0, 40.5
    pf = [mos_down(b, x, yp, "p", w, 0.15, 1, strap=False)
          for x, w in zip(xs, (0.42, 0.42, 0.84, 0.84, 0.84, 0.84))]
    nf = [b.mos(x, yn, "n", 0.42, 0.15, 1, strap=False) for x in xs[2:]]
    well_ring(b, 58.25, 39.3, 70.85, 42.29)

    # give each filter bypass a well of its own, on pfd and on vcas
    byp = b.mos(61.0, 48.5, "p", 2, 0.15, 1, strap=False)
    well_ring(b, 60.08, 47.58, 62.65, 51.6)
    cbyp = b.mos(66.4, 48.5, "p", 2, 0.15, 1, strap=False)
    well_ring(b, 65.48, 47.58, 68.05, 51.6)

    # put the pads along the top edge
    yt = 58.9
    for net, x in (("vcasf", 11.3), ("pfd", 27.3), ("pfg", 50.5), ("pdt", 56.585), ("vcasf", 66.545),
                   ("pr", 72.9), ("d1", 74.8), ("settle", 78.5), ("pb", 82.235), ("vcas", 84.4)):
        pad_at(b, ports, labels, net, x, yt)

    # run en from its pad along the top and down to the gates
    port(b, ports, labels, "en", 0.2, 56.7, 1.6, 58.1)
    b.wire(m2, [en_end, (en_end[0], 56.8)], 0.3)
    b.wire(m2, [(0.9, 56.8), (58.0, 56.8)], 0.3)
    stack(b, m2, m3, 0.9, 57.0)
    stack(b, m2, m3, 58.0, 56.8)
    b.wire(m3, [(58.0, 56.8), (58.0, ne["yg"])], 0.3)
    stack(b, m1, m3, 58.0, pf[0]["yg"])
    b.box(m1, 57.84, pf[0]["yg"] - 0.12, pf[2]["gx"][1], pf[0]["yg"] + 0.12)
    stack(b, m1, m3, 58.0, ne["yg"])
    b.box(m1, ne["gx"][0], ne["yg"] - 0.12, 58.16, ne["yg"] + 0.12)

    # run den from its pad to the first inverter
    port(b, ports, labels, "den", 0.2, 54.8, 1.6, 56.2)
    b.wire(m3, [(0.9, ye), den_end], 0.4)
    b.wire(m2, [den_end, (den_end[0], 56.2), (65.0, 56.2), (65.0, 39.45)], 0.3)

    # lift the filter ends to their pads
    for x, _ in (vcasf_end, pfd_end, pfg_end):
        b.wire(m3, [(x, ye), (x, yt)], 0.4)
    b.wire(m3, [vcas_end, (vcas_end[0], 57.4)], 0.4)

    # join vcas from the resistor to the mirror
    stack(b, m2, m3, vcas_end[0], 57.4)
    b.wire(m2, [(vcas_end[0], 57.4), (83.835, 57.4)], 0.3)
    stack(b, m2, m3, 83.835, 57.4)
    b.wire(m3, [(83.835, yt), (83.835, ncb["yd"])], 0.4)
    stack(b, m2, m3, 83.835, ncb["yd"])

    # join pfd from the resistor to the cascode drain
    stack(b, m2, m3, pfd_end[0], 58.0)
    b.wire(m2, [(pfd_end[0], 58.0), (71.1, 58.0)], 0.3)
    stack(b, m2, m3, 71.1, 58.0)
    b.wire(m3, [(71.1, 58.0), (71.1, dc["yd"])], 0.4)
    stack(b, m2, m3, 71.1, dc["yd"])

    # join pfg from the filter end to the bypass source
    b.wire(m2, [pfg_end, (pfg_end[0], 55.0), (byp["cols"][0], 55.0),
                (byp["cols"][0], byp["y0"] + 0.21)], 0.3)
    stack(b, m1, m2, byp["cols"][0], byp["y0"] + 0.21)

    # land vtune right under the converter's gate bar
    xg = (nt["gx"][0] + nt["gx"][1]) / 2
    stack(b, m1, m3, xg, nt["yg"])
    port(b, ports, labels, "vtune", xg - 0.7, nt["yg"] + 0.17 - PAD, xg + 0.7, nt["yg"] + 0.17)

    # join the converter source to its resistor and its drain to xne
    b.wire(m2, [(nt["cols"][0], nt["ys"]), (53.8, nt["ys"]), (53.8, yr + TUNE_RES_L + 1)], 0.3)
    stack(b, m1, m2, 53.8, yr + TUNE_RES_L + 1)
    b.box(m2, 56.95, nt["yd"] - 0.15, 57.25, ne["ys"] + 0.15)

    # lift pdt to its pad and join the off switch
    stack(b, m2, m3, ne["cols"][1], ne["yd"])
    b.wire(m3, [(ne["cols"][1], ne["yd"]), (ne["cols"][1], yt)], 0.3)
    xd = pf[0]["cols"][1]
    stack(b, m1, m2, xd, yp + 0.21)
    b.wire(m2, [(xd, yp + 0.21), (ne["cols"][1], yp + 0.21)], 0.26)
    stack(b, m2, m3, ne["cols"][1], yp + 0.21)

    # link the gates across the well edge and the drains on met2
    # The third pfet feeds the fourth in series, so its drain stays off the output.
    for k, (p, n) in enumerate(zip(pf[2:], nf)):
        x = n["x0"]
        b.box(m1, x + 0.2, n["y1"] + 0.2, x + 0.53, p["y0"] - 0.2)
        b.box(draw.LI, n["cols"][0] - 0.085, 37.1, n["cols"][0] + 0.085, n["y0"] + 0.1)
        if k == 2:
            continue
        xd = n["cols"][1]
        stack(b, m1, m2, xd, n["y0"] + 0.21)
        stack(b, m1, m2, xd, p["y0"] + 0.42)
        b.box(m2, xd - 0.13, n["y0"] + 0.21, xd + 0.13, p["y0"] + 0.42)
    for p in pf[:5]:
        b.box(draw.LI, p["cols"][0] - 0.085, p["y1"] - 0.1, p["cols"][0] + 0.085, 42.1)

    # join the nor's series pfets and its two nfet drains
    b.box(m1, pf[4]["cols"][1] - 0.13, 40.95, pf[5]["cols"][0] + 0.13, 41.25)
    xd = nf[2]["cols"][1]
    stack(b, m1, m2, xd, yn + 0.21)
    b.box(m2, xd - 0.13, yn + 0.08, nf[3]["cols"][1] + 0.13, yn + 0.34)

    # feed den to the first inverter and denb to the second
    stack(b, m1, m2, 65.0, 39.45)
    b.box(m1, 64.84, 39.29, xs[3] + 0.53, 39.61)
    b.wire(m2, [(nf[1]["cols"][1], 39.45), (66.6, 39.45)], 0.26)
    stack(b, m1, m2, 66.6, 39.45)
    b.box(m1, 66.44, 39.29, xs[4] + 0.53, 39.61)

    # drop enb to the reference's off switch
    xe = nf[0]["cols"][1]
    b.box(m2, xe - 0.13, 36.6, xe + 0.13, nf[0]["y0"] + 0.21)
    stack(b, m2, m3, xe, 36.6)
    xg = (off_ref["gx"][0] + off_ref["gx"][1]) / 2
    b.wire(m3, [(xe, 36.6), (xg, 36.6), (xg, off_ref["yg"])], 0.3)
    stack(b, m1, m3, xg, off_ref["yg"])

    # bring settle down to the nor's second input
    xg = 69.2
    b.wire(m3, [(78.5, yt), (78.5, 47.0)], 0.3)
    stack(b, m2, m3, 78.5, 47.0)
    b.wire(m2, [(78.5, 47.0), (xg, 47.0), (xg, 39.5)], 0.26)
    stack(b, m1, m2, xg, 39.5)
    b.box(m1, xg - 0.16, 39.34, nf[3]["x0"] + 0.53, 39.66)

    # lift dsw to the bypass gates
    xe = nf[3]["cols"][1]
    b.box(m2, xe - 0.13, pf[4]["y0"] + 0.42, xe + 0.13, 46.0)
    stack(b, m2, m3, xe, 46.0)
    b.wire(m3, [(xe, 46.0), (63.2, 46.0), (63.2, byp["yg"])], 0.3)
    stack(b, m1, m3, 63.2, byp["yg"])
    b.box(m1, byp["gx"][0], byp["yg"] - 0.12, 63.36, byp["yg"] + 0.12)
    b.wire(m3, [(68.6, 46.0), (68.6, cbyp["yg"])], 0.3)
    stack(b, m1, m3, 68.6, cbyp["yg"])
    b.box(m1, cbyp["gx"][0], cbyp["yg"] - 0.12, 68.76, cbyp["yg"] + 0.12)

    # join vcas to the cascode bypass well and drain, vcasf to its source
    b.box(draw.LI, cbyp["cols"][1] - 0.085, 47.8, cbyp["cols"][1] + 0.085, cbyp["y0"] + 0.1)
    stack(b, draw.LI, m3, 67.6, 47.725)
    b.wire(m3, [(67.6, 47.725), (67.6, 57.4)], 0.3)
    stack(b, m2, m3, 67.6, 57.4)
    xs0 = cbyp["cols"][0]
    stack(b, m1, m3, xs0, cbyp["y0"] + 0.21)
    b.wire(m3, [(xs0, cbyp["y0"] + 0.21), (xs0, yt)], 0.3)

    # join pfd to the fixed off switch and the bypass well
    xd = pf[1]["cols"][1]
    stack(b, m1, m2, xd, yp + 0.21)
    b.box(m2, xd - 0.13, yp + 0.21, xd + 0.13, 44.0)
    stack(b, m2, m3, xd, 44.0)
    b.wire(m3, [(xd, 44.0), (71.1, 44.0)], 0.3)
    b.box(draw.LI, byp["cols"][1] - 0.085, 47.8, byp["cols"][1] + 0.085, byp["y0"] + 0.1)
    stack(b, draw.LI, m3, 60.95, 47.725)
    b.wire(m3, [(60.95, 47.725), (60.95, 44.0), (xd, 44.0)], 0.3)

    # drop vdd from the well ring to the bottom edge
    stack(b, draw.LI, m2, 59.5, 39.445)
    b.wire(m2, [(59.5, 39.445), (59.5, 39.0), (54.5, 39.0)], 0.32)
    stack(b, m2, m3, 54.5, 39.0)
    b.wire(m3, [(54.5, 39.0), (54.5, 1.0)], 0.4)
    pad_at(b, ports, labels, "vdd", 54.5, 0.9)

    # join d1 at the xm1 and off switch drains and the xm2 and xdc gates
    b.box(m2, off_ref["cols"][1] - 0.165, off_ref["yd"] - 0.15,
          m1d["cols"][1] + 0.165, off_ref["yd"] + 0.15)
    xd1 = m1d["cols"][3]
    stack(b, m2, m3, xd1, m1d["yd"])
    b.box(m1, dc["gx"][1] - 0.1, dc["yg"] - 0.12, m2d["gx"][0] + 0.1, dc["yg"] + 0.12)
    stack(b, m1, m3, xd1, m2d["yg"])
    b.wire(m3, [(xd1, m1d["yd"]), (xd1, yt)], 0.4)

    # lift pr from the xm2 drains
    x = m2d["cols"][1]
    stack(b, m2, m3, x, m2d["yd"])
    b.wire(m3, [(x, m2d["yd"]), (x, yt)], 0.4)

    # join g1 at the xm2 source, the xm1 gate and the reference resistor
    b.wire(m2, [(m2d["cols"][-1], m2d["ys"]), (79.2, m2d["ys"]), (79.2, 34.2), (78.4, 34.2)], 0.3)
    stack(b, m1, m2, 78.4, 34.2)
    stack(b, m1, m2, 76.0, m1d["yg"])
    b.wire(m2, [(76.0, m1d["yg"]), (76.0, m2d["ys"])], 0.3)

    # tie the xm1 and off switch sources to the bar below
    for x in (m1d["cols"][0], m1d["cols"][2], m1d["cols"][4], off_ref["cols"][0]):
        b.box(m1, x - 0.13, 20.3, x + 0.13, 21.6)

    # run dsum from the xdc sources to the right edge
    x = dc["cols"][0]
    stack(b, m2, m3, x, dc["ys"])
    b.wire(m3, [(x, dc["ys"]), (x, 35.8)], 0.4)
    stack(b, m2, m3, x, 35.8)
    b.wire(m2, [(x, 35.8), (W - 0.7, 35.8)], 0.3)
    stack(b, m2, m3, W - 0.7, 35.8)
    pad_at(b, ports, labels, "dsum", W - 0.7, 35.8)

    # join the mirror gates, with xmb as the diode
    xd = mb["cols"][1]
    b.box(m1, mbm["gx"][0], mb["yg"] - 0.12, xd + 0.13, mb["yg"] + 0.12)
    b.box(m1, xd - 0.13, mb["y1"] - 0.1, xd + 0.13, mb["yg"])
    b.box(m1, 84.36, mb["yg"] - 0.12, 84.64, ncb["yg"] + 0.12)
    b.box(m1, ncb["gx"][1] - 0.1, ncb["yg"] - 0.12, 84.64, ncb["yg"] + 0.12)
    stack(b, m2, m3, xd, mb["yd"])
    port(b, ports, labels, "ib_vco", xd - 0.7, 0.2, xd + 0.7, 0.2 + PAD)

    # tie the mirror sources to the ring
    for x in (mbm["cols"][0], mb["cols"][0]):
        b.box(m1, x - 0.13, 0.2, x + 0.13, mb["ys"])
    b.wire(m2, [(ncb["cols"][0], ncb["ys"]), (W - 0.45, ncb["ys"])], 0.3)
    stack(b, m1, m2, W - 0.45, ncb["ys"])

    # lift pb from the copy's drain
    x = mbm["cols"][1]
    stack(b, m2, m3, x, mbm["yd"])
    b.wire(m3, [(x, mbm["yd"]), (x, yt)], 0.4)

    # shield the two filter resistors with a vss plane, the vss pad inside it
    b.box(m3, 10.5, 0.0, 51.3, 54.6)
    for x in (12.0, 20.0, 28.0, 36.0, 44.7, 50.0):
        stack(b, m1, m3, x, 0.2)
    port(b, ports, labels, "vss", 44.0, 0.0, 44.0 + PAD, PAD)

    return b.cell, ports


def main(argv):
    import klayout.db as db
    out = argv[1] if len(argv) > 1 else "vco_ctl.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    draw_ctl(ly, labels=True)
    ly.write(out)
    print("wrote", out)


if __name__ == "__main__":
    main(sys.argv)
