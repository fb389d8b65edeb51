# Ring core of the oscillator

import sys

import klayout.db as db
import drawing as draw

PORTS = ["outp", "outn", "a2", "b2", "a3", "b3", "band0", "band1", "band2", "band3", "vring", "vss"]

# band bank, bit k: MIM w x l and switch width
CAPS = [(2.6, 2.6), (2.6, 5.35), (5.35, 5.35), (5.35, 10.85)]
SWITCH_W = [0.5, 1.0, 2.0, 4.0]
CAP_GAP = 1.6     # capm to capm, so a bottom plate keeps 1.34 from the next capm
CAP3_Y = 0.2      # lowest capm edge

# one stage above each pair of banks, its outn bank left and its outp bank right
PAIR_X = 0.94     # capm left edge of the first pair
PAIR_PITCH = 18.04
PAIR_W = 16.44    # capm extent of a pair
INNER_L = 5.35    # left bank capm right edge, from the pair's origin
INNER_R = 11.09   # right bank capm left edge
LANE_MARGIN = 1.25  # capm to switch lane ring, clear of the MIM's met2 pad

# node tracks in the channel, bottom to top
TRACKS = ["outp", "outn", "a2", "b2", "a3", "b3"]
TRACK_W = 0.3
TRACK_PITCH = 1.2
STRAP_SPACE = 1.2  # supply strap to the outer tracks, so they load them as a track does
PAD = 1.2
PAD_SPACE = 0.4

# stages xst1 to xst3: inp, inn, outn, outp
STAGES = [("b3", "a3", "outn", "outp"),
          ("outp", "outn", "b2", "a2"),
          ("a2", "b2", "b3", "a3")]


def rnd(x):
    return round(x, 3)


def device(b, x0, y0, kind, wf, l, nf, flip_x=False, flip_y=False):
    """Block.mos with its diffusion's lower left corner at (x0, y0), mirrored as asked.

    The transistor is drawn in a scratch cell and flattened into the block, so
    the primitive's tested geometry is kept. Returns the terminals in the
    block's coordinates."""
    scratch = draw.Block(b.ly, "core_scratch")
    m = scratch.mos(0, 0, kind, wf, l, nf)
    width = m["x1"]
    if flip_x and flip_y:
        trans = db.DTrans(2, False, x0 + width, y0 + wf)
    elif flip_x:
        trans = db.DTrans(2, True, x0 + width, y0)
    elif flip_y:
        trans = db.DTrans(0, True, x0, y0 + wf)
    else:
        trans = db.DTrans(0, False, x0, y0)
    inst = b.cell.insert(db.DCellInstArray(scratch.cell.cell_index(), trans))
    inst.flatten()
    b.ly.delete_cell(scratch.cell.cell_index())

    def fx(x):
        return rnd(x0 + width - x if flip_x else x0 + x)

    def fy(y):
        return rnd(y0 + wf - y if flip_y else y0 + y)

    cols = [fx(c) for c in m["cols"]]
    gx = sorted(fx(g) for g in m["gx"])
    return dict(source=cols[0::2], drain=cols[1::2], ys=fy(m["ys"]), yd=fy(m["yd"]),
                yg=fy(m["yg"]), gate_x=rnd((gx[0] + gx[1]) / 2))


def tap_stacks(b, xs, y):
    """Takes a tap ring's met1 up to met3 at each x."""
    for x in xs:
        b.via(draw.M1, draw.M3, x, y)


def draw_core(ly, labels=False):
    b = draw.Block(ly, "vco_core")
    ports = {}

    # stack the MIMs, bit 3 at the bottom
    cap_y = []
    y = CAP3_Y
    for w, l in reversed(CAPS):
        cap_y.insert(0, y)
        y += l + CAP_GAP
    cap_top = [rnd(cap_y[k] + CAPS[k][1]) for k in range(4)]
    # Each band line runs in the gap above its MIM, at the gate of its switch.
    # The node's via stack keeps its met3 1.34 from the top MIM (capm.11).
    band_y = [rnd(t + 0.8) for t in cap_top]
    node_via_y = rnd(cap_top[0] + 1.55)
    lane_y1 = 5.95
    lane_y2 = rnd(cap_top[0] + 1.49)

    # stack the nfet row, the channel and the pfet row above the banks
    nring_y1 = rnd(cap_top[0] + 1.8)
    n_top = rnd(nring_y1 + 0.29 + 0.14 + 1.115 + 0.105 + 3.0)  # ring, met1 space, straps, fingers
    nring_y2 = rnd(n_top + 1.04)
    vss_y1 = rnd(nring_y1 + 0.35)
    vss_y2 = rnd(nring_y2 + 0.06)
    track_y = [rnd(vss_y2 + STRAP_SPACE + TRACK_W / 2 + i * TRACK_PITCH) for i in range(6)]
    pring_y1 = rnd(track_y[-1] + TRACK_W / 2 + STRAP_SPACE)
    p_bottom = rnd(pring_y1 + 0.29 + 0.71)
    pring_y2 = rnd(p_bottom + 3.0 + 1.115 + 0.185 + 0.29)
    vring_y2 = rnd(pring_y2 + 0.06)

    # place the bank pairs, the rings and the pads along x
    pairs = [rnd(PAIR_X + i * PAIR_PITCH) for i in range(3)]
    ring_x1 = rnd(pairs[0] + 0.66)
    ring_x2 = rnd(pairs[-1] + PAIR_W - 0.66)
    pad_l = (0.0, PAD)
    pad_r = (rnd(ring_x2 + PAD_SPACE), rnd(ring_x2 + PAD_SPACE + PAD))
    band_pad_x = rnd(pairs[-1] + PAIR_W + 1.39)

    # draw each pair of banks round its lane of switches
    for px in pairs:
        inner_l = rnd(px + INNER_L)
        inner_r = rnd(px + INNER_R)
        lane_x1 = rnd(inner_l + LANE_MARGIN)
        lane_x2 = rnd(inner_r - LANE_MARGIN)
        b.ring(lane_x1, lane_y1, lane_x2, lane_y2, "p")
        b.box(draw.M1, lane_x1, lane_y2 - 0.29, lane_x2, nring_y1 + 0.29)
        b.box(draw.PSDM, lane_x1 - 0.125, lane_y2, lane_x2 + 0.125, nring_y1)
        for k, (w, l) in enumerate(CAPS):
            b.mim(inner_l - w, cap_y[k], w, l, "right")
            b.mim(inner_r, cap_y[k], w, l, "left")
            y_top = rnd(cap_top[k] + 0.48)
            wf = SWITCH_W[k]

            # draw the left bank's switch, drain out to the left
            sw = device(b, lane_x1 + 0.64, y_top - wf, "n", wf, 0.15, 1)
            b.box(draw.M2, inner_l + 0.6, sw["yd"] - 0.15, sw["drain"][0] + 0.165, sw["yd"] + 0.15)
            b.box(draw.M2, lane_x1 + 0.145, sw["ys"] - 0.15, sw["source"][0] + 0.165, sw["ys"] + 0.15)
            b.via(draw.M1, draw.M2, lane_x1 + 0.145, sw["ys"])
            b.via(draw.M1, draw.M2, sw["gate_x"], sw["yg"])

            # draw the right bank's switch, drain out to the right
            sw = device(b, lane_x2 - 0.64 - 0.73, y_top - wf, "n", wf, 0.15, 1)
            b.box(draw.M2, sw["drain"][0] - 0.165, sw["yd"] - 0.15, inner_r - 0.6, sw["yd"] + 0.15)
            b.box(draw.M2, sw["source"][0] - 0.165, sw["ys"] - 0.15, lane_x2 - 0.145, sw["ys"] + 0.15)
            b.via(draw.M1, draw.M2, lane_x2 - 0.145, sw["ys"])
            b.via(draw.M1, draw.M2, sw["gate_x"], sw["yg"])

            # fill the implant gap between the two switches
            b.box(draw.NSDM, lane_x1 + 0.5, y_top - wf - 0.125, lane_x2 - 0.5, y_top + 0.125)

        # join the top plates of each bank on met4
        for x1 in (inner_l - 2.5, inner_r + 0.1):
            b.box(draw.M4, x1, cap_y[3] + 0.1, x1 + 2.4, node_via_y + 0.3)

    # run the band lines across every lane to their pads
    for k in range(4):
        b.box(draw.M2, pairs[0] + INNER_L + LANE_MARGIN, band_y[k] - 0.15,
              band_pad_x + PAD / 2, band_y[k] + 0.15)
        b.via(draw.M2, draw.M3, band_pad_x + PAD / 2, band_y[k])
        pad = (band_pad_x, rnd(band_y[k] - PAD / 2), rnd(band_pad_x + PAD), rnd(band_y[k] + PAD / 2))
        b.box(draw.M3, *pad)
        ports["band%d" % k] = [pad]

    # draw the tap rings and the supply straps over them
    b.ring(ring_x1, nring_y1, ring_x2, nring_y2, "p")
    b.ring(ring_x1, pring_y1, ring_x2, pring_y2, "n")
    vss = (ring_x1, vss_y1, ring_x2, vss_y2)
    vring = (ring_x1, pring_y1, ring_x2, vring_y2)
    b.box(draw.M3, *vss)
    b.box(draw.M3, *vring)
    ports["vss"] = [vss]
    ports["vring"] = [vring]
    n_side_y = rnd((vss_y1 + vss_y2) / 2)
    p_side_y = rnd((pring_y1 + vring_y2) / 2)
    for x in (ring_x1 + 0.145, ring_x2 - 0.145):
        b.via(draw.M1, draw.M3, x, n_side_y, 1, 4)
        b.via(draw.M1, draw.M3, x, p_side_y, 1, 4)
    tap_stacks(b, [rnd(px + dx) for px in pairs for dx in (1.3, 8.22, 15.14)],
               rnd(nring_y2 - 0.145))
    tap_stacks(b, [rnd(px + 1.3 + 1.1 * i) for px in pairs for i in range(13)],
               rnd(pring_y2 - 0.145))

    # draw the node tracks, their pads at alternate ends
    for i, name in enumerate(TRACKS):
        y = track_y[i]
        if i % 2 == 0:
            x1, x2, pad_x = pad_l[0], ring_x2, pad_l
        else:
            x1, x2, pad_x = pad_l[1] + PAD_SPACE, pad_r[1], pad_r
        b.box(draw.M3, x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
        pad = (pad_x[0], rnd(y - PAD / 2), pad_x[1], rnd(y + PAD / 2))
        b.box(draw.M3, *pad)
        ports[name] = [pad]

    # draw the stages
    for px, (gate_p, gate_n, out_n, out_p) in zip(pairs, STAGES):
        x_dl = rnd(px + INNER_L - 1.3)
        x_dr = rnd(px + INNER_R + 1.3)
        p_y = p_bottom
        n_y = rnd(n_top - 3.0)
        nl_y = rnd(n_top - 1.5)
        pp = device(b, x_dl - 2.6, p_y, "p", 3.0, 0.15, 4, flip_y=True)
        pl = device(b, x_dl + 0.55, p_y, "p", 3.0, 0.15, 1, flip_x=True, flip_y=True)
        pr = device(b, x_dr - 1.28, p_y, "p", 3.0, 0.15, 1, flip_y=True)
        pn = device(b, x_dr + 0.55, p_y, "p", 3.0, 0.15, 4, flip_y=True)
        np_ = device(b, x_dl - 2.31, n_y, "nlvt", 3.0, 0.3, 2)
        nl = device(b, x_dl + 0.475, nl_y, "nlvt", 1.5, 0.3, 1, flip_x=True)
        nr = device(b, x_dr - 1.355, nl_y, "nlvt", 1.5, 0.3, 1)
        nn = device(b, x_dr + 0.84, n_y, "nlvt", 3.0, 0.3, 2)

        # take every source up to its strap
        for m in (pp, pl, pr, pn, np_, nl, nr, nn):
            for x in m["source"]:
                b.via(draw.M2, draw.M3, x, m["ys"])

        # join the drains of each side on a vertical that runs on to the bank
        for x_d, p_devs, n_devs, node in ((x_dl, (pp, pl), (np_, nl), out_n),
                                          (x_dr, (pr, pn), (nr, nn), out_p)):
            for m in p_devs + n_devs:
                xs = [x_d] + [c + 0.165 * (1 if c > x_d else -1) for c in m["drain"]]
                b.box(draw.M2, min(xs), m["yd"] - 0.15, max(xs), m["yd"] + 0.15)
            b.box(draw.M2, x_d - 0.3, node_via_y - 0.185, x_d + 0.3, p_devs[0]["yd"] + 0.15)
            b.via(draw.M2, draw.M3, x_d, track_y[TRACKS.index(node)])
            b.via(draw.M2, draw.M4, x_d, node_via_y, 2, 1)

        # take each gate pair straight across the channel to its node
        for p_dev, n_dev, node in ((pp, np_, gate_p), (pl, nl, out_p),
                                   (pr, nr, out_n), (pn, nn, gate_n)):
            x = p_dev["gate_x"]
            assert abs(x - n_dev["gate_x"]) < 1e-6, (x, n_dev["gate_x"])
            b.via(draw.M1, draw.M2, x, p_dev["yg"])
            b.via(draw.M1, draw.M2, x, n_dev["yg"])
            b.box(draw.M2, x - 0.2, n_dev["yg"], x + 0.2, p_dev["yg"])
            b.via(draw.M2, draw.M3, x, track_y[TRACKS.index(node)])

    # label one pad of each port
    if labels:
        for name, boxes in ports.items():
            x1, y1, x2, y2 = boxes[0]
            b.label(draw.M3, (x1 + x2) / 2, (y1 + y2) / 2, name)
    return b.cell, {name: ports[name] for name in PORTS}


def main(argv):
    out = argv[1] if len(argv) > 1 else "vco_core.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    cell, ports = draw_core(ly, labels=True)
    box = cell.dbbox()
    print("vco_core: %.3f x %.3f um, lower left (%.3f, %.3f)"
          % (box.width(), box.height(), box.left, box.bottom))
    for name, boxes in ports.items():
        print("  %-6s %s" % (name, boxes))
    ly.write(out)
    print("wrote", out)


if __name__ == "__main__":
    main(sys.argv)
