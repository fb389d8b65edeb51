"""Fine-tune current DAC of the oscillator"""

import sys

import drawing as draw

# unit finger and array pitches
SD = 0.29
GATE = 2.0
PITCH = GATE + SD
SLOTS = 70          # 68 active fingers and a dummy at each end
BAR = 0.66          # poly bar region between two facing rows
TRACK = 0.5         # met2 track pitch in a channel
RING = 0.29
EDGE = 0.125        # the ring's implant reaches this far out

X0 = 1.4            # left end of every row's diffusion
XEND = X0 + SLOTS * PITCH + SD
XNR = 0.8           # nr collector, met1
XINNER = XEND + 1.4  # tap column between the array and the switches
XA = XINNER + 6.2   # switch columns
XB = XA + 2.2
WIDTH = 174.625

NET = {"nd": "nr", "base": "dsum"}
NET.update({"b%d" % k: "dac%d" % k for k in range(7)})

# pair patterns for the left half of a row, outer end first, mirrored on the right
OUTER = ["base"] * 17
OUTER[4] = OUTER[12] = "b6"
OUTER[8] = "b5"
INNER = ["base", "nd", "base", "b6", "nd", "base", "b4", "nd",
         "b5", "base", "nd", "base", "b6", "nd", "base", "base"]
CENTRE = {2: ("b3", "b3"), 3: ("b2", "b1"), 4: ("b0", "b2"), 5: ("b3", "b3")}

# channel tracks from the top: upper row's own nets, shared nets, lower row's own nets
CHANNELS = {
    (0, 1): ["b6", "base", "b5"],
    (2, 3): ["b3", "b6", "b5", "b4", "base", "b2", "b1"],
    (4, 5): ["b0", "b2", "b4", "b5", "b6", "base", "b3"],
    (6, 7): ["b6", "base", "b5"],
}
COLLECT = {device: round(XINNER + 1.0 + 0.8 * k, 3)
           for k, device in enumerate(["b2", "b3", "b4", "b5", "b6", "base"])}

# switches: bit, x, row and offset of the diffusion, finger width, fingers,
# columns running up, channel
SWITCHES = [
    (6, XA, 0, 0.37, 0.84, 4, False, (0, 1)),
    (3, XA, 2, 0.33, 0.42, 1, False, (2, 3)),
    (4, XB, 2, 0.33, 0.84, 1, False, (2, 3)),
    (1, XA, 3, 0.21, 0.42, 1, True, (2, 3)),
    (2, XB, 3, 0.21, 0.42, 1, True, (2, 3)),
    (0, XA, 5, 0.29, 0.42, 1, True, (4, 5)),
    (5, XA, 7, -0.2, 0.84, 2, True, (6, 7)),
]


def row_slots(r):
    """Device of every finger slot in row r (None where the diffusion is broken)."""
    if r in CENTRE:
        half = INNER + [CENTRE[r][0]]
        right = [CENTRE[r][1]] + INNER[::-1]
    else:
        half = OUTER
        right = OUTER[::-1]
    slots = ["dummy"]
    for device in half + right:
        slots += [device, device]
    slots.append("dummy")
    # Break the diffusion after the single unit of dac0, whose drain column
    # has no second finger of its own net to share it.
    if r == 4:
        slots[34] = None
    return slots


def column_net(slots, c):
    """Net of diffusion column c, or None where no diffusion is."""
    left = slots[c - 1] if c > 0 else None
    right = slots[c] if c < SLOTS else None
    if left is None and right is None:
        return None
    if c % 2 == 1 or "dummy" in (left, right):
        return "vss"
    return NET[left or right]


def layout_rows():
    """Diffusion bottom of every row, bar regions and channels, bottom up."""
    y = EDGE + RING + 0.5
    bars = [y]
    y += BAR
    rows = {}
    channels = {}
    for upper, lower in [(6, 7), (4, 5), (2, 3), (0, 1)]:
        rows[lower] = y
        y += 1.0
        channels[(upper, lower)] = y
        y += TRACK * len(CHANNELS[(upper, lower)])
        rows[upper] = y
        y += 1.0
        bars.append(y)
        y += BAR
    return rows, bars, channels, y


def track_y(channels, key, slot):
    return channels[key] + TRACK / 2 + TRACK * (len(CHANNELS[key]) - 1 - slot)


def draw_row(b, y0, up, slots, targets):
    """One row of unit fingers; targets maps a drain net to its track y."""
    y1 = y0 + 1.0
    start = None
    for s in range(SLOTS + 1):
        filled = s < SLOTS and slots[s] is not None
        if filled and start is None:
            start = s
        if not filled and start is not None:
            b.box(draw.DIFF, X0 + start * PITCH, y0, X0 + s * PITCH + SD, y1)
            start = None
    b.box(draw.NSDM, X0 - 0.125, y0 - 0.125, XEND + 0.125, y1 + 0.125)

    # draw gates, dummies reaching across the bar region to their tie
    for s, device in enumerate(slots):
        if device is None:
            continue
        gx = X0 + SD + s * PITCH
        if device == "dummy":
            ya, yb = (y0 - 0.13, y1 + BAR) if up else (y0 - BAR, y1 + 0.13)
        else:
            ya, yb = (y0 - 0.13, y1 + 0.185) if up else (y0 - 0.185, y1 + 0.13)
        b.box(draw.POLY, gx, ya, gx + GATE, yb)

    # draw source and drain columns
    for c in range(SLOTS + 1):
        net = column_net(slots, c)
        if net is None:
            continue
        cx = X0 + SD / 2 + c * PITCH
        b.cuts(draw.LICON, cx - 0.085, y0 + 0.08, cx + 0.085, y1 - 0.08, 0.17, 0.17)
        b.box(draw.LI, cx - 0.085, y0, cx + 0.085, y1)
        b.cuts(draw.MCON, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06, 0.17, 0.19)
        ya, yb = y0, y1
        if net == "vss":
            ym = y0 + 0.5
            b.cuts(draw.VIA1, cx - 0.075, ym - 0.075, cx + 0.075, ym + 0.075, 0.15, 0.17)
        elif net == "nr":
            if up:
                yb = y1 + 0.45
            else:
                ya = y0 - 0.45
        else:
            yt = targets[net]
            b.cuts(draw.VIA1, cx - 0.075, yt - 0.075, cx + 0.075, yt + 0.075, 0.15, 0.17)
            if up:
                ya = yt - 0.165
            else:
                yb = yt + 0.165
        b.box(draw.M1, cx - 0.13, ya, cx + 0.13, yb)

    # strap sources, tied to the ring at both ends
    ym = y0 + 0.5
    b.box(draw.M2, EDGE + 0.015, ym - 0.3, XINNER + 0.275, ym + 0.3)
    for x in (EDGE + RING / 2, XINNER + RING / 2):
        b.cuts(draw.VIA1, x - 0.075, ym - 0.075, x + 0.075, ym + 0.075, 0.15, 0.17)


def draw_bar(b, yb, below, above):
    """Gate bar region from yb; below and above tell whether a row faces it there."""
    bx1 = X0 + SD + PITCH
    bx2 = X0 + SD + (SLOTS - 2) * PITCH + GATE
    b.box(draw.POLY, bx1, yb + 0.14, bx2, yb + 0.52)
    b.cuts(draw.LICON, bx1 + 0.08, yb + 0.245, bx2 - 0.08, yb + 0.415, 0.17, 0.17)
    b.box(draw.LI, bx1, yb + 0.245, bx2, yb + 0.415)
    b.cuts(draw.MCON, bx1 + 0.06, yb + 0.245, bx2 - 0.06, yb + 0.415, 0.17, 0.19)
    b.box(draw.M1, XNR - 0.2, yb + 0.21, bx2, yb + 0.45)
    b.box(draw.NPC, X0 + 0.2, yb + 0.135, XEND - 0.2, yb + 0.525)

    # tie dummy gates to the end columns
    ya = yb if below else yb + 0.245
    yz = yb + BAR if above else yb + 0.415
    for e in (0, 1):
        if e == 0:
            cx, sx1, sx2, kx1, kx2 = X0 + SD / 2, X0 + 0.06, X0 + 2.18, X0 + 0.37, X0 + 2.10
        else:
            cx, sx1, sx2, kx1, kx2 = (XEND - SD / 2, XEND - 2.18, XEND - 0.06,
                                      XEND - 2.10, XEND - 0.37)
        b.box(draw.LI, cx - 0.085, ya, cx + 0.085, yz)
        b.box(draw.LI, sx1, yb + 0.245, sx2, yb + 0.415)
        b.cuts(draw.LICON, kx1, yb + 0.245, kx2, yb + 0.415, 0.17, 0.17)


def draw_switch(b, x0, y0, wf, nf, up, src, drn):
    """A minimum-length switch whose columns reach straight to their channel tracks.

    Source columns (even) land on the track at y src and drain columns on the
    one at y drn. Returns the gate via stack's centre.
    """
    pitch = 0.15 + SD
    x1 = x0 + nf * pitch + SD
    y1 = y0 + wf
    b.box(draw.DIFF, x0, y0, x1, y1)
    b.box(draw.NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for j in range(nf):
        gx = x0 + SD + j * pitch
        if up:
            b.box(draw.POLY, gx, y0 - 0.185, gx + 0.15, y1 + 0.13)
        else:
            b.box(draw.POLY, gx, y0 - 0.13, gx + 0.15, y1 + 0.185)
    bx1, bx2 = x0 + SD, x1 - SD
    if bx2 - bx1 < 0.33:
        mid = (bx1 + bx2) / 2
        bx1, bx2 = mid - 0.165, mid + 0.165

    # mirror the gate bar about the diffusion when the columns run up
    def flip(a, z):
        return (y1 + a, y1 + z) if not up else (y0 - z, y0 - a)

    pa, pz = flip(0.14, 0.455)
    b.box(draw.POLY, bx1, pa, bx2, pz)
    ya, yz = flip(0.235, 0.405)
    b.cuts(draw.LICON, bx1 + 0.08, ya, bx2 - 0.08, yz, 0.17, 0.17)
    b.box(draw.LI, bx1, ya, bx2, yz)
    b.cuts(draw.MCON, bx1 + 0.06, ya, bx2 - 0.06, yz, 0.17, 0.19)
    na, nz = flip(0.135, 0.505)
    b.box(draw.NPC, bx1 - 0.05, na, bx2 + 0.05, nz)
    yg = (ya + yz) / 2
    xg = x1 + 0.5
    b.box(draw.M1, bx1, yg - 0.12, xg, yg + 0.12)
    b.via(draw.M1, draw.M3, xg, yg)

    # run columns to their tracks
    for i in range(nf + 1):
        cx = x0 + SD / 2 + i * pitch
        yt = src if i % 2 == 0 else drn
        b.cuts(draw.LICON, cx - 0.085, y0 + 0.08, cx + 0.085, y1 - 0.08, 0.17, 0.17)
        b.box(draw.LI, cx - 0.085, y0, cx + 0.085, y1)
        b.cuts(draw.MCON, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06, 0.17, 0.19)
        b.cuts(draw.VIA1, cx - 0.075, yt - 0.075, cx + 0.075, yt + 0.075, 0.15, 0.17)
        if up:
            b.box(draw.M1, cx - 0.13, y0, cx + 0.13, yt + 0.165)
        else:
            b.box(draw.M1, cx - 0.13, yt - 0.165, cx + 0.13, y1)
    return xg, yg, [x0 + SD / 2 + i * pitch for i in range(nf + 1)]


def tap_column(b, x, y1, y2):
    """A vertical ptap strip like one side of Block.ring."""
    t = RING
    b.box(draw.TAP, x, y1, x + t, y2)
    b.box(draw.PSDM, x - 0.125, y1 - 0.125, x + t + 0.125, y2 + 0.125)
    b.box(draw.LI, x, y1, x + t, y2)
    b.box(draw.M1, x, y1, x + t, y2)
    b.cuts(draw.LICON, x + 0.06, y1 + 0.26, x + t - 0.06, y2 - 0.26, 0.17, 0.17)
    b.cuts(draw.MCON, x + 0.06, y1 + 0.26, x + t - 0.06, y2 - 0.26, 0.17, 0.19)


def pad(x, y):
    return (round(x - 0.6, 3), round(y - 0.6, 3), round(x + 0.6, 3), round(y + 0.6, 3))


def draw_dac(ly, labels=False):
    b = draw.Block(ly, "vco_dac")
    rows, bars, channels, ytop = layout_rows()
    height = ytop + 0.5 + RING + EDGE

    # find the track of every drain net, per row
    targets = {r: {} for r in range(8)}
    for key, nets in CHANNELS.items():
        for slot, device in enumerate(nets):
            yt = track_y(channels, key, slot)
            for r in key:
                targets[r][NET[device]] = yt

    # draw unit rows, the upper row of each pair with its bar above
    slots = {r: row_slots(r) for r in range(8)}
    for r in range(8):
        draw_row(b, rows[r], r % 2 == 0, slots[r], targets[r])
    for k, yb in enumerate(bars):
        draw_bar(b, yb, k > 0, k < len(bars) - 1)

    # join the bars on the nr collector
    b.box(draw.M1, XNR - 0.2, bars[0] + 0.21, XNR + 0.2, bars[-1] + 0.45)

    # place switches on the tracks of their channel
    track_x = {}
    gates = {}
    for bit, x0, r, dy, wf, nf, up, key in SWITCHES:
        y0 = rows[r] + dy
        nets = CHANNELS[key]
        src = track_y(channels, key, nets.index("b%d" % bit))
        drn = track_y(channels, key, nets.index("base"))
        xg, yg, cols = draw_switch(b, x0, y0, wf, nf, up, src, drn)
        gates[bit] = (xg, yg)
        for yt, ends in ((src, cols[0::2]), (drn, cols[1::2])):
            track_x[(key, yt)] = max([track_x.get((key, yt), 0)] + ends)

    # run channel tracks out to their collector or switch
    spans = {}
    for key, nets in CHANNELS.items():
        for slot, device in enumerate(nets):
            net = NET[device]
            yt = track_y(channels, key, slot)
            xs = [X0 + SD / 2 + c * PITCH for r in key for c in range(SLOTS + 1)
                  if column_net(slots[r], c) == net]
            xe = max(track_x.get((key, yt), 0), COLLECT.get(device, 0))
            b.box(draw.M2, min(xs) - 0.165, yt - 0.15, xe + 0.185, yt + 0.15)
            if device in COLLECT:
                xc = COLLECT[device]
                b.box(draw.VIA2, xc - 0.1, yt - 0.1, xc + 0.1, yt + 0.1)
                lo, hi = spans.get(device, (yt, yt))
                spans[device] = (min(lo, yt), max(hi, yt))

    # draw collectors, dsum reaching up to its pad above the others
    ports = {}
    xc = COLLECT["base"]
    dsum_pad = (round(xc - 0.2, 3), round(ytop - 1.2, 3), round(xc + 1.0, 3), round(ytop, 3))
    for device, (lo, hi) in spans.items():
        xc = COLLECT[device]
        if device == "base":
            hi = dsum_pad[1]
        b.box(draw.M3, xc - 0.2, lo - 0.165, xc + 0.2, hi + 0.165)
    b.box(draw.M3, *dsum_pad)
    ports["dsum"] = [dsum_pad]

    # put fine pads on the switch gates
    for bit, (xg, yg) in gates.items():
        box = pad(xg, yg)
        b.box(draw.M3, *box)
        ports["fine%d" % bit] = [box]

    # ring the cell, with a tap column between the array and the switches
    b.ring(EDGE, EDGE, WIDTH - EDGE, height - EDGE, "p")
    tap_column(b, XINNER, EDGE + RING, height - EDGE - RING)

    # put the nr pad on the collector at the middle bar
    ymid = bars[2] + 0.33
    b.via(draw.M1, draw.M3, XNR, ymid)
    ports["nr"] = [pad(XNR, ymid)]
    b.box(draw.M3, *ports["nr"][0])

    # Put vss pads on the ring at both ends. The left one sits on a row's
    # source strap, whose met2 it would otherwise come too close to.
    ports["vss"] = []
    for x, y, x1 in ((EDGE + RING / 2, rows[6] + 0.5, 0.0), (WIDTH - EDGE - RING / 2, 7.6, WIDTH - 1.2)):
        b.cuts(draw.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075, 0.15, 0.17)
        b.box(draw.M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        b.cuts(draw.VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1, 0.2, 0.2)
        box = (round(x1, 3), round(y - 0.6, 3), round(x1 + 1.2, 3), round(y + 0.6, 3))
        b.box(draw.M3, *box)
        ports["vss"].append(box)

    # label one pad of every port
    if labels:
        for net, boxes in ports.items():
            x1, y1, x2, y2 = boxes[0]
            b.label(draw.M3, (x1 + x2) / 2, (y1 + y2) / 2, net)
    return b.cell, ports


if __name__ == "__main__":
    import klayout.db as db

    out = sys.argv[1] if len(sys.argv) > 1 else "vco_dac.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    cell, ports = draw_dac(ly, labels=True)
    ly.write(out)
    box = cell.dbbox()
    print("wrote %s: %.3f x %.3f um" % (out, box.width(), box.height()))
    for net, boxes in sorted(ports.items()):
        print("  %-6s %s" % (net, boxes))
