"""Oscillator pfet block"""

import sys

import drawing as draw

# rows of 15 um fingers
X0 = 3.0
GAP = 0.7
PITCH = 16.5
SMALL_TOP = 23.5
ROW_Y = [SMALL_TOP + 1.5 + PITCH * k for k in range(6)]
WF = 15.0

# met3 slots over the rows
SLOT_PITCH = 4.0
SLOT_WIDTH = 3.4

PAD_Y = (0.3, 2.3)

PORT_ORDER = ["vdd", "vring", "pfg", "pdt", "vcasf", "pfd", "pr", "nr", "pb", "d1", "vcas"]


def length(l, nf):
    return nf * (l + 0.29) + 0.29


def bars(y0, wf):
    """Lower (source) and upper (drain) met2 bar spans of a device."""
    edge = 0.3 if wf >= 4 else 0.15
    return (y0 + edge, y0 + wf / 2 - edge), (y0 + wf / 2 + edge, y0 + wf - edge)


def device(b, x0, y0, kind, wf, l, nf, source, drain):
    """A transistor with its columns tied to two met2 bars over the diffusion."""
    m = b.mos(x0, y0, kind, wf, l, nf, strap=False)
    low, high = bars(y0, wf)
    for i, cx in enumerate(m["cols"]):
        ya, yb = low if i % 2 == 0 else high
        b.cuts(draw.VIA1, cx - 0.075, ya + 0.1, cx + 0.075, yb - 0.1, 0.15, 0.35)

    # lift the gate bar onto a met2 lane
    bx1, bx2 = m["gx"]
    y1 = m["y1"]
    b.box(draw.M1, bx1, y1 + 0.2, bx2, y1 + 0.53)
    b.cuts(draw.VIA1, bx1 + 0.1, y1 + 0.29, bx2 - 0.1, y1 + 0.44, 0.15, 0.35)
    m.update(low=low, high=high, source=source, drain=drain,
             lane=(y1 + 0.205, y1 + 0.525), laneb=(y1 + 0.75, y1 + 1.05))
    return m


def tap_strip(b, x1, x2, y):
    t = 0.29
    b.box(draw.TAP, x1, y, x2, y + t)
    b.box(draw.NSDM, x1 - 0.125, y - 0.125, x2 + 0.125, y + t + 0.125)
    b.box(draw.LI, x1, y, x2, y + t)
    b.box(draw.M1, x1, y, x2, y + t)
    # keep cuts clear of the ring side
    b.cuts(draw.LICON, x1 + 0.35, y + 0.06, x2 - 0.35, y + t - 0.06, 0.17, 0.17)
    b.cuts(draw.MCON, x1 + 0.35, y + 0.06, x2 - 0.35, y + t - 0.06, 0.17, 0.19)


def subtract(box, cut):
    x1, y1, x2, y2 = box
    a1, b1, a2, b2 = cut
    if a1 >= x2 or a2 <= x1 or b1 >= y2 or b2 <= y1:
        return [box]
    out = []
    if y1 < b1:
        out.append((x1, y1, x2, b1))
    if b2 < y2:
        out.append((x1, b2, x2, y2))
    ym1, ym2 = max(y1, b1), min(y2, b2)
    if x1 < a1:
        out.append((x1, ym1, a1, ym2))
    if a2 < x2:
        out.append((a2, ym1, x2, ym2))
    return [r for r in out if r[2] - r[0] >= 0.3 and r[3] - r[1] >= 0.3]


def overlap(p, q):
    return (max(p[0], q[0]), max(p[1], q[1]), min(p[2], q[2]), min(p[3], q[3]))


def draw_pfets(ly, labels=False):
    b = draw.Block(ly, "vco_pfets")
    met2 = []    # (box, net) that met3 may land on
    met3 = []    # (box, net, kept even without a via2)
    ports = {}

    def bar(x1, x2, span, net):
        box = (x1, span[0], x2, span[1])
        b.box(draw.M2, *box)
        met2.append((box, net))

    lane = bar

    def dummy(x0, y0, l, shared):
        """One finger with its gate on the tap strip above.

        A shared dummy extends a vdd-sourced diffusion and lands both columns on its
        lower bar; a lone one ties both columns to the tap strip below."""
        m = b.mos(x0, y0, "plvt", WF, l, 1, strap=False)
        low = bars(y0, WF)[0]
        for cx in m["cols"]:
            if shared:
                b.cuts(draw.VIA1, cx - 0.075, low[0] + 0.1, cx + 0.075, low[1] - 0.1, 0.15, 0.35)
            else:
                b.box(draw.M1, cx - 0.13, y0 - 0.5, cx + 0.13, y0)
        b.box(draw.M1, m["gx"][0], m["y1"] + 0.2, m["gx"][1], m["y1"] + 1.0)
        return m["x1"]

    def row(y0, groups, shared):
        """Diffusions side by side, each sharing its source columns, with dummies at the ends.

        groups are (x0 or None, [(name, l, nf, source, drain), ...]). Shared dummies
        close every diffusion; otherwise lone dummies stand at the row ends only."""
        devs = {}
        x = X0
        lows = []
        if not shared:
            x = dummy(x, y0, groups[0][1][0][1], False) + GAP
        for at, items in groups:
            if at is not None:
                x = at
            start = x
            if shared:
                x = dummy(x, y0, items[0][1], True) - 0.29
            for name, l, nf, source, drain in items:
                devs[name] = device(b, x, y0, "plvt", WF, l, nf, source, drain)
                x = devs[name]["x1"] - 0.29
            x += 0.29
            if shared:
                x = dummy(x - 0.29, y0, items[-1][1], True)
            y1 = y0 + WF
            b.box(draw.NPC, start + 0.24, y1 + 0.135, x - 0.24, y1 + 0.505)
            lows.append((start, x, items[0][3]))
            x += GAP
        if not shared:
            x = dummy(x, y0, groups[-1][1][-1][1], False) + GAP
        first, last = X0, x - GAP
        # merge implants across the row
        b.box(draw.LVTN, first - 0.18, y0 - 0.18, last + 0.18, y0 + WF + 0.18)
        b.box(draw.PSDM, first - 0.125, y0 - 0.125, last + 0.125, y0 + WF + 0.125)

        # strap sources per diffusion and drains per net
        low, high = bars(y0, WF)
        for x1, x2, net in lows:
            bar(x1, x2, low, net)
        runs = []
        for d in sorted(devs.values(), key=lambda d: d["x0"]):
            x1, x2 = d["cols"][1] - 0.3, d["cols"][-2] + 0.3
            if runs and runs[-1][2] == d["drain"] and x1 - runs[-1][1] < 3.0:
                runs[-1][1] = x2
            else:
                runs.append([x1, x2, d["drain"]])
        for x1, x2, net in runs:
            bar(x1, x2, high, net)
        return devs, last

    # draw the header and cascode rows
    phf = [("xphf_" + c, 1, 36, "vdd", "ncas") for c in "abcdefgh"]
    pc = [("xpc_" + c, 1, 48, "ncas", "vring") for c in "abcdefgh"]
    r1, end1 = row(ROW_Y[0], [(None, phf[:4])], True)
    r2, _ = row(ROW_Y[1], [(None, phf[4:])], True)
    r4, _ = row(ROW_Y[3], [(None, [("xpfc", 1, 32, "pfx", "pfd")]), (None, pc[:2])], False)
    r5, end5 = row(ROW_Y[4], [(None, pc[2:5])], False)
    r6, _ = row(ROW_Y[5], [(None, pc[5:])], False)
    xend = max(end1, end5)
    width = xend + X0

    # put xpdt inside the tuning header's diffusion
    tuning = [("xpht_a", 0.5, 56, "vdd", "ncas"), ("xpdt", 0.5, 8, "vdd", "ptx"),
              ("xpht_b", 0.5, 56, "vdd", "ncas")]
    span_tuning = 2 * length(0.5, 56) + length(0.5, 8) + 2 * length(0.5, 1) - 4 * 0.29
    r3, _ = row(ROW_Y[2], [(None, [("xpfd", 1, 32, "vdd", "pfx")]), (xend - span_tuning, tuning)], True)

    # draw the small devices below the rows
    ys = SMALL_TOP - 16
    small = {}
    small["xpcb"] = device(b, 8.0, SMALL_TOP - 11, "plvt", 11, 1, 2, "vdd", "vcas")
    small["xpb"] = device(b, 14.0, ys, "plvt", 16, 2, 1, "vdd", "pb")
    small["xpbm"] = device(b, 18.0, ys, "plvt", 16, 2, 1, "vdd", "d1")
    x = 26.0
    for name, nf, source, drain, gap in (("xprc", 8, "prx", "pr", 1.0), ("xpr", 1, "vdd", "prx", 2.0),
                                        ("xprm", 1, "vdd", "nrx", 1.0), ("xprmc", 8, "nrx", "nr", 0)):
        small[name] = device(b, x, ys, "plvt", 16, 1, nf, source, drain)
        x = small[name]["x1"] + gap
    # place xpdtc under xpdt, where the ptx slot comes down
    pcx = (r3["xpdt"]["x0"] + r3["xpdt"]["x1"]) / 2
    small["xpdtc"] = device(b, pcx - length(1, 4) / 2, SMALL_TOP - 20, "plvt", 20, 1, 4, "ptx", "pdt")
    for d in small.values():
        b.box(draw.LVTN, d["x0"] - 0.18, d["y0"] - 0.18, d["x1"] + 0.18, d["y1"] + 0.18)

    # strap the small devices
    prc, pr, prm, prmc = small["xprc"], small["xpr"], small["xprm"], small["xprmc"]
    for name in ("xpcb", "xpb", "xpbm", "xpdtc"):
        d = small[name]
        bar(d["x0"], d["x1"], d["low"], d["source"])
        bar(d["x0"], d["x1"], d["high"], d["drain"])
    zl = prc["x1"] + 0.3
    zr = prm["x1"] + 0.3
    bar(prc["x0"], zl + 0.4, prc["low"], "prx")
    bar(prc["x0"], prc["x1"], prc["high"], "pr")
    bar(pr["x0"], prm["x1"], pr["low"], "vdd")
    bar(zl, pr["x1"], pr["high"], "prx")
    bar(prm["x0"], zr + 0.4, prm["high"], "nrx")
    bar(zr, prmc["x1"], prmc["low"], "nrx")
    bar(prmc["x0"], prmc["x1"], prmc["high"], "nr")
    # cross prx and nrx between bar levels in the gaps
    b.box(draw.M2, zl, prc["low"][0], zl + 0.4, pr["high"][1])
    b.box(draw.M2, zr, prm["low"][0], zr + 0.4, prmc["high"][1])

    # add the ring and a tap strip under every row
    ytop = ROW_Y[5] + WF + 1.14
    b.ring(0.18, 0.18, width - 0.18, ytop, "n")
    height = ytop + 0.18
    for y0 in ROW_Y:
        tap_strip(b, 0.47, width - 0.47, y0 - 0.65)

    # run gate lanes to the side channels
    pfd_x = (0.75, 1.45)
    pfg_x = (1.8, 2.2)
    vcasf_x = (xend + 0.8, xend + 1.2)
    pdt_x = (xend + 1.7, xend + 2.1)

    def gx(d):
        return d["gx"]

    for r in (r1, r2):
        ds = sorted(r.values(), key=lambda d: d["x0"])
        lane(pfg_x[0], gx(ds[-1])[1], ds[0]["lane"], "pfg")
    lane(pfd_x[0], gx(r3["xpfd"])[1], r3["xpfd"]["lane"], "pfd")
    lane(gx(r3["xpht_a"])[0], xend + 0.55, r3["xpdt"]["lane"], "pdt")
    for r in (r4, r5, r6):
        ds = sorted(r.values(), key=lambda d: d["x0"])
        lane(gx(ds[0])[0], vcasf_x[1], ds[0]["lane"], "vcasf")

    # take the xpfc drain to the pfd channel
    mid = (r4["xpfc"]["high"][0] + r4["xpfc"]["high"][1]) / 2
    b.box(draw.M2, pfd_x[0], mid - 0.5, r4["xpfc"]["cols"][1], mid + 0.5)

    # draw the channel verticals
    ylane3 = r3["xpdt"]["lane"]
    b.box(draw.M2, pfd_x[0], PAD_Y[0], pfd_x[1], mid + 0.5)
    b.box(draw.M2, pfg_x[0], 2.8, pfg_x[1], r2["xphf_e"]["lane"][1])
    b.box(draw.M2, vcasf_x[0], PAD_Y[0], vcasf_x[1], r6["xpc_f"]["lane"][1])
    b.box(draw.M2, pdt_x[0], 2.8, pdt_x[1], ylane3[1] + 0.09)

    # hop the pdt lane over the vcasf vertical
    yj = (ylane3[0] + ylane3[1]) / 2
    for xc in (xend + 0.3, (pdt_x[0] + pdt_x[1]) / 2):
        b.box(draw.M2, xc - 0.25, yj - 0.25, xc + 0.25, yj + 0.25)
        b.box(draw.VIA2, xc - 0.1, yj - 0.1, xc + 0.1, yj + 0.1)
    b.box(draw.M3, xend + 0.3 - 0.25, yj - 0.3, pdt_x[1] + 0.05, yj + 0.3)

    # join the small device gates
    lane(gx(small["xpcb"])[0], small["xpcb"]["x1"] + 0.3, small["xpcb"]["lane"], "vcas")
    lane(gx(small["xpb"])[0], gx(small["xpbm"])[1], small["xpb"]["lane"], "pb")
    lane(gx(pr)[0], gx(prm)[1], pr["lane"], "pr")
    for name in ("xprc", "xprmc", "xpdtc"):
        d = small[name]
        lane(gx(d)[0], gx(d)[1], (d["lane"][0], d["laneb"][1]), "vcasf")
    lane(gx(prc)[0], vcasf_x[1], prc["laneb"], "vcasf")

    # lay met3 slots over the rows
    # Even slots carry vdd over the headers and vring over the cascodes; odd slots
    # carry ncas from header drains to cascode sources, and pfx over xpfd and xpfc.
    def span(k, part):
        y0 = ROW_Y[k]
        return bars(y0, WF)[0 if part == "low" else 1]

    bottom_of = {k: span(k, "low")[0] for k in range(6)}
    corridor = (small["xpdtc"]["x0"] + 0.2, small["xpdtc"]["low"][0],
                small["xpdtc"]["x0"] + 1.9, span(2, "high")[1])
    keepout = (corridor[0] - 0.6, 0, corridor[2] + 0.6, corridor[3] + 0.6)
    met3.append((corridor, "ptx", True))

    band_vdd = (0.0, span(0, "low")[0], width, span(0, "low")[1])
    band_vring = (X0, span(5, "high")[0], xend, height)
    for piece in subtract(band_vdd, keepout):
        met3.append((piece, "vdd", True))
    met3.append((band_vring, "vring", True))

    pfx_lo, pfx_hi = r3["xpfd"]["x0"], r3["xpfd"]["x1"]
    count = int((xend - X0 + SLOT_PITCH - SLOT_WIDTH) / SLOT_PITCH)
    x_first = X0 + (xend - X0 - (count * SLOT_PITCH - (SLOT_PITCH - SLOT_WIDTH))) / 2
    for k in range(count):
        sx1 = x_first + k * SLOT_PITCH
        sx2 = sx1 + SLOT_WIDTH
        centre = (sx1 + sx2) / 2
        if k % 2 == 0:
            pieces = [(span(0, "low")[0], span(2, "low")[1], "vdd"),
                      (span(3, "high")[0], span(5, "high")[1], "vring")]
        elif pfx_lo <= centre <= pfx_hi:
            pieces = [(span(0, "high")[0], span(1, "high")[1], "ncas"),
                      (span(2, "high")[0], span(3, "low")[1], "pfx"),
                      (bottom_of[4], span(5, "low")[1], "ncas")]
        else:
            pieces = [(span(0, "high")[0], span(5, "low")[1], "ncas")]
        for y1, y2, net in pieces:
            for piece in subtract((sx1, y1, sx2, y2), keepout):
                met3.append((piece, net, False))

    # drop met3 stubs from the small devices
    def stub(x1, x2, y1, y2, net):
        met3.append(((x1, y1, x2, y2), net, True))

    vdd_top = span(0, "low")[0] + 0.7
    pcb, pb, pbm, pdtc = small["xpcb"], small["xpb"], small["xpbm"], small["xpdtc"]
    stub(pcb["x0"], pcb["x0"] + 0.6, pcb["low"][0], vdd_top, "vdd")
    stub(pcb["x1"] - 0.6, pcb["x1"], PAD_Y[0], pcb["lane"][1] + 0.1, "vcas")
    for d in (pb, pbm):
        stub(d["x0"] + 0.1, d["x0"] + 1.0, d["low"][0], vdd_top, "vdd")
    stub(pb["x1"] - 1.0, pb["x1"] - 0.1, PAD_Y[0], pb["lane"][1] + 0.1, "pb")
    stub(pbm["x1"] - 1.0, pbm["x1"] - 0.1, PAD_Y[0], pbm["high"][1], "d1")
    stub(pr["x1"] + 0.3, prm["x0"] - 0.3, pr["low"][0], vdd_top, "vdd")
    stub(prc["x1"] - 2.6, prc["x1"] - 1.0, PAD_Y[0], prc["lane"][1] + 0.1, "pr")
    stub(prc["x1"] - 2.6, gx(pr)[1], prc["lane"][0] - 0.1, prc["lane"][1] + 0.1, "pr")
    stub(prmc["x0"] + 1.2, prmc["x0"] + 2.8, PAD_Y[0], prmc["high"][1], "nr")
    stub(pdtc["x1"] - 1.9, pdtc["x1"] - 0.2, PAD_Y[0], pdtc["high"][1], "pdt")
    stub(pdtc["x1"] - 1.9, pdt_x[1] + 0.05, 2.8, 3.6, "pdt")

    # add the port pads
    def pad(net, xc):
        box = (xc - 1.0, PAD_Y[0], xc + 1.0, PAD_Y[1])
        met3.append((box, net, True))
        ports.setdefault(net, []).append(box)

    pad("pfd", 1.4)
    pad("pfg", 3.9)
    b.box(draw.M2, pfg_x[0], 2.8, 4.1, 3.2)
    b.box(draw.M2, 3.7, PAD_Y[0], 4.1, 3.2)
    pad("vcas", pcb["x1"] - 0.3)
    pad("pb", pb["x1"] - 0.55)
    pad("d1", pbm["x1"] - 0.55)
    pad("pr", prc["x1"] - 1.8)
    pad("nr", prmc["x0"] + 2.0)
    pad("pdt", pdtc["x1"] - 1.05)
    pad("vcasf", xend + 0.5)
    met2.append(((pfd_x[0], PAD_Y[0], pfd_x[1], PAD_Y[1]), "pfd"))
    met2.append(((3.7, PAD_Y[0], 4.1, PAD_Y[1]), "pfg"))
    met2.append(((vcasf_x[0], PAD_Y[0], vcasf_x[1], PAD_Y[1]), "vcasf"))
    met2.append(((pdt_x[0], 2.8, pdt_x[1], 3.6), "pdt"))
    ports["vdd"] = [(0.0, band_vdd[1], 3.0, band_vdd[3]), (width - 3.0, band_vdd[1], width, band_vdd[3])]
    ports["vring"] = [band_vring]

    # tie the ring to the vdd band
    for xc in (0.325, width - 0.325):
        b.via(draw.M1, draw.M3, xc, (band_vdd[1] + band_vdd[3]) / 2, 1, 12)

    # place via2 where met3 crosses met2 of its own net
    # Cuts sit on one global 0.8 um grid, so that arrays of overlapping crossings
    # coincide instead of landing cuts on top of each other.
    step = 0.8
    cuts = set()
    narrow = []
    drawn = []
    for box3, net3, keep in met3:
        hit = False
        for box2, net2 in met2:
            if net2 != net3:
                continue
            ix1, iy1, ix2, iy2 = overlap(box3, box2)
            if ix2 - ix1 < 0.37 or iy2 - iy1 < 0.32:
                continue
            hit = True
            ey = 0.085 if iy2 - iy1 >= 0.37 else 0.06
            found = False
            for i in range(int((ix1 + 0.085) / step) + 1, int((ix2 - 0.285) / step) + 1):
                for j in range(int((iy1 + ey) / step) + 1, int((iy2 - ey - 0.2) / step) + 1):
                    cuts.add((i, j))
                    found = True
            if not found:
                narrow.append((ix1, iy1, ix2, iy2))
        if hit or keep:
            drawn.append(box3)
    for box3 in drawn:
        b.box(draw.M3, *box3)
    placed = [(i * step + 0.1, j * step + 0.1) for i, j in cuts]
    # line narrow crossings with cuts
    for ix1, iy1, ix2, iy2 in narrow:
        along_x = ix2 - ix1 > iy2 - iy1
        reach = (ix2 - ix1 if along_x else iy2 - iy1) - 0.37
        n = 1 + int(reach / 0.4 + 1e-6)
        for k in range(n):
            offset = (k - (n - 1) / 2) * 0.4
            xc = (ix1 + ix2) / 2 + (offset if along_x else 0)
            yc = (iy1 + iy2) / 2 + (0 if along_x else offset)
            if all(abs(xc - px) > 0.399 or abs(yc - py) > 0.399 for px, py in placed):
                placed.append((xc, yc))
    for xc, yc in placed:
        xc, yc = draw.snap(xc), draw.snap(yc)
        b.box(draw.VIA2, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    if labels:
        for net in PORT_ORDER:
            x1, y1, x2, y2 = ports[net][0]
            b.label(draw.M3, (x1 + x2) / 2, (y1 + y2) / 2, net)

    ports = {net: [tuple(draw.snap(c) for c in box) for box in boxes] for net, boxes in ports.items()}
    return b.cell, ports


if __name__ == "__main__":
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw_pfets(layout, labels=True)
    out = sys.argv[1] if len(sys.argv) > 1 else "vco_pfets.gds"
    layout.write(out)
    box = cell.dbbox()
    print("wrote %s, %.3f x %.3f um" % (out, box.width(), box.height()))
    for net in PORT_ORDER:
        print(net, ports[net])
