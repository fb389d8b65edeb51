"""Layout of the oscillator (circuits/vco.spice), drawn with klayout.db"""

import sys

import klayout.db as db

import drawing as draw
import vco_core
import vco_ctl
import vco_dac
import vco_pfets

# spacing of different nets on the routing layers, and of supply stripes
SPACE = {draw.M3: 0.3, draw.M4: 0.3, draw.M5: 1.6}
GAP = 4.0          # between sub-cells, clear of both cells' wells and implants
STRIPE = 5.0       # width of the vss ring on met5
TRACK_W = 0.5      # channel tracks on met3
TRACK_PITCH = 1.2
STUB_W = 1.0       # met4 risers from the pads
PORTS = ["vtune", "ib_vco", "en", "settle", "band0", "band1", "band2", "band3",
         "fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "fine6", "outp", "outn", "vdd", "vss"]
INNER = ["a2", "b2", "a3", "b3", "vring"]   # labelled so that benches can probe them


class Top(draw.Block):
    """The top cell: sub-cells placed, the MIMs, and every wire between them, each
    recorded with its net for the spacing check at the end."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.shapes = []      # (layer, box, net)
        self.keepout = []     # (layer, box, owner): sub-cell metal that top wires must not touch
        self.pads = {}        # net: the sub-cells' met3 port pads

    def put(self, ld, net, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box(ld, x1, y1, x2, y2)
        self.shapes.append((ld, (x1, y1, x2, y2), net))

    def run(self, ld, net, pts, w):
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError("wire %s of %s is not Manhattan at %s" % (ld, net, (xa, ya)))
            self.put(ld, net, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)

    def stack(self, net, lower, upper, x, y, nx=1, ny=1):
        """A via stack, its landing pads recorded under the net."""
        for ld, box in self.via(lower, upper, x, y, nx, ny):
            if ld in SPACE:
                self.shapes.append((ld, box, net))

    def cap(self, x, y, w, l, side, top_net, bottom_net):
        """A MIM capacitor with its plates recorded under their nets."""
        plate, pad, bottom = self.mim(x, y, w, l, side)
        self.shapes.append((draw.M4, plate, top_net))
        self.shapes.append((draw.M3, bottom, bottom_net))
        return plate, pad, bottom

    def place(self, cell, x, y, ports, mirror_y=False):
        """Places a sub-cell with its lower left corner at (x, y); returns its ports moved."""
        box = cell.dbbox()
        if mirror_y:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + box.top))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        moved = {}
        for net, boxes in ports.items():
            moved[net] = []
            for x1, y1, x2, y2 in boxes:
                b = trans * db.DBox(x1, y1, x2, y2)
                moved[net].append((b.left, b.bottom, b.right, b.top))
                self.pads.setdefault(net, []).append(moved[net][-1])
        outline = trans * box
        return moved, (outline.left, outline.bottom, outline.right, outline.top)

    def check(self):
        """Every pair of top-level shapes of different nets on one layer keeps its spacing."""
        faults = []
        for i, (ld, a, net_a) in enumerate(self.shapes):
            for ld_b, b, net_b in self.shapes[i + 1:]:
                if ld_b != ld or net_a == net_b:
                    continue
                s = SPACE[ld] - 1e-6
                if a[0] - s < b[2] and b[0] - s < a[2] and a[1] - s < b[3] and b[1] - s < a[3]:
                    faults.append("%s: %s %s too near %s %s" % (ld, net_a, a, net_b, b))
        for ld, a, net in self.shapes:
            for pad_net, boxes in self.pads.items():
                if ld != draw.M3 or pad_net == net:
                    continue
                s = SPACE[ld] - 1e-6
                for b in boxes:
                    if a[0] - s < b[2] and b[0] - s < a[2] and a[1] - s < b[3] and b[1] - s < a[3]:
                        faults.append("%s: %s %s too near the pad of %s %s" % (ld, net, a, pad_net, b))
            for ld_k, k, owner in self.keepout:
                if ld_k != ld or not (a[0] < k[2] and k[0] < a[2] and a[1] < k[3] and k[1] < a[3]):
                    continue
                # a shape may enter a sub-cell only on a pad of its own net
                part = (max(a[0], k[0]), max(a[1], k[1]), min(a[2], k[2]), min(a[3], k[3]))
                slack = 0.2
                if not any(p[0] - slack <= part[0] and p[1] - slack <= part[1] and part[2] <= p[2] + slack
                           and part[3] <= p[3] + slack for p in self.pads.get(net, [])):
                    faults.append("%s: %s %s over %s" % (ld, net, a, owner))
        return faults


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw_vco(ly):
    top = Top(ly, "vco")
    core_cell, core_ports = vco_core.draw_core(ly)
    dac_cell, dac_ports = vco_dac.draw_dac(ly)
    pfet_cell, pfet_ports = vco_pfets.draw_pfets(ly)
    ctl_cell, ctl_ports = vco_ctl.draw_ctl(ly)

    # place the control cell and the DAC on the bottom row
    ctl, ctl_box = top.place(ctl_cell, STRIPE + 2.0, 0.0, ctl_ports)
    dac, dac_box = top.place(dac_cell, ctl_box[2] + GAP, 0.0, dac_ports)

    # leave a channel above the control cell, then the pfets
    channel_nets = ["den", "vcasf", "pfd", "pfg", "vcas", "pb", "d1", "pr", "pdt", "nr"]
    track_y = {net: ctl_box[3] + 1.5 + TRACK_PITCH * k for k, net in enumerate(channel_nets)}
    channel_top = track_y[channel_nets[-1]] + 1.5
    pfets, pfet_box = top.place(pfet_cell, ctl_box[0], channel_top + 0.5, pfet_ports)

    # the ring core above the pfets, mirrored so that its vring strap faces theirs
    core_x = pfet_box[0] + 70.0
    core, core_box = top.place(core_cell, core_x, pfet_box[3] + 3.0, core_ports, mirror_y=True)
    # the core's bank plates fill its top 31 um on met4
    top.keepout.append((draw.M4, (core_box[0], core_box[3] - 31.1, core_box[2], core_box[3]), "the core's banks"))

    # capacitor column right of the pfets, from the channel up
    col_x = pfet_box[2] + 6.0
    caps = {}
    caps["xcdel"] = top.cap(col_x, channel_top + 1.5, 50, 50, "right", "den", "vss")
    caps["xccas"] = top.cap(col_x, channel_top + 54.0, 50, 50, "left", "vcasf", "vdd")
    caps["xcflt"] = top.cap(col_x, channel_top + 106.5, 70, 70, "left", "pfg", "vdd")
    width = max(dac_box[2], col_x + 72.0) + 2.0 + STRIPE
    height = max(core_box[3], channel_top + 178.0) + 2.0 + STRIPE

    # decoupling on vring and the reference pole, left of the core
    caps["xdec"] = top.cap(pfet_box[0] + 8.0, pfet_box[3] + 4.0, 22, 22, "left", "vring", "vss")
    caps["xcd"] = top.cap(pfet_box[0] + 8.0, pfet_box[3] + 30.0, 22, 22, "left", "d1", "vss")

    # keep top-level met3 out of the sub-cells except on their pads
    for name, box in (("control", ctl_box), ("DAC", dac_box), ("pfets", pfet_box), ("core", core_box)):
        top.keepout.append((draw.M3, box, name))

    def pad_of(ports, net, k=0):
        return ports[net][k]

    def riser(net, box, y_end):
        """A met4 riser from a sub-cell's met3 pad to y_end, via stacks at both ends."""
        x, y = centre(box)
        top.stack(net, draw.M3, draw.M4, x, y, 2, 2)
        top.run(draw.M4, net, [(x, y), (x, y_end)], STUB_W)
        return x

    # channel: a met3 track a net, risers down from the pfets and up from the control cell
    ends = {net: [] for net in channel_nets}
    for net in channel_nets:
        if net in pfets:
            ends[net].append(riser(net, pad_of(pfets, net), track_y[net]))
        for box in ctl.get(net, []):
            ends[net].append(riser(net, box, track_y[net]))

    # capacitor column: each top plate comes down on met4 to its track
    plate = {name: caps[name][0] for name in caps}
    xs = col_x + 25.0
    top.run(draw.M4, "den", [(xs, plate["xcdel"][1]), (xs, track_y["den"])], STUB_W)
    ends["den"].append(xs)
    xs = col_x + 55.0
    ym = centre(plate["xccas"])[1]
    top.run(draw.M4, "vcasf", [(plate["xccas"][2] - 1.0, ym), (xs, ym), (xs, track_y["vcasf"])], STUB_W)
    ends["vcasf"].append(xs)
    xs = col_x + 60.0
    top.run(draw.M4, "pfg", [(xs, plate["xcflt"][1] + 1.0), (xs, track_y["pfg"])], STUB_W)
    ends["pfg"].append(xs)

    # d1 rises over the pfets to the reference capacitor
    xs = pfet_box[0] + 32.0
    ym = centre(plate["xcd"])[1]
    top.run(draw.M4, "d1", [(xs, track_y["d1"]), (xs, ym), (plate["xcd"][2] - 1.0, ym)], STUB_W)
    ends["d1"].append(xs)

    # nr runs on to the DAC's diode at its left end
    nr_pad = pad_of(dac, "nr")
    xs = centre(nr_pad)[0]
    top.stack("nr", draw.M3, draw.M4, xs, centre(nr_pad)[1], 2, 2)
    top.run(draw.M4, "nr", [(xs, centre(nr_pad)[1]), (xs, track_y["nr"])], STUB_W)
    ends["nr"].append(xs)

    for net in channel_nets:
        y = track_y[net]
        for x in ends[net]:
            top.stack(net, draw.M3, draw.M4, x, y, 2, 1)
        top.run(draw.M3, net, [(min(ends[net]), y), (max(ends[net]), y)], TRACK_W)

    # dsum from the control cell's right edge over to the DAC's switches
    a, b = pad_of(ctl, "dsum"), pad_of(dac, "dsum")
    ya = centre(a)[1]
    xb, yb = centre(b)
    top.run(draw.M3, "dsum", [(centre(a)[0], ya), (xb, ya)], 0.6)
    top.stack("dsum", draw.M3, draw.M4, xb, ya, 2, 2)
    top.run(draw.M4, "dsum", [(xb, ya), (xb, yb)], STUB_W)
    top.stack("dsum", draw.M3, draw.M4, xb, yb, 2, 2)

    # vring: bridge the pfets' strap to the core's, and the decoupling capacitor onto it
    strap_c, strap_r = pad_of(pfets, "vring"), pad_of(core, "vring")
    top.put(draw.M3, "vring", max(strap_c[0], strap_r[0]), strap_c[3] - 1.0,
            min(strap_c[2], strap_r[2]), strap_r[1] + 1.0)
    dec = plate["xdec"]
    yv = (strap_c[1] + strap_c[3]) / 2
    top.put(draw.M4, "vring", dec[0] + 1.0, yv - 2.0, dec[2] - 1.0, dec[1] + 1.0)
    for k in range(4):
        top.stack("vring", draw.M3, draw.M4, dec[0] + 3.0 + 5.0 * k, yv, 3, 3)

    # vdd on met5: a stripe over the pfets' supply pads and one up the capacitor column
    vdd_l, vdd_r = pad_of(pfets, "vdd", 0), pad_of(pfets, "vdd", 1)
    ylo, yhi = vdd_l[1], vdd_l[3]
    xv = (pfet_box[2] + 1.0, col_x - 1.5)
    top.put(draw.M5, "vdd", vdd_l[0], ylo, xv[1], yhi)
    top.put(draw.M5, "vdd", xv[0], ylo, xv[1], caps["xcflt"][2][3])
    for box in (vdd_l, vdd_r):
        cx, cy = centre(box)
        top.stack("vdd", draw.M3, draw.M5, cx, cy, 1, 3)
    for name in ("xccas", "xcflt"):
        bottom = caps[name][2]
        top.put(draw.M3, "vdd", xv[0], bottom[1], bottom[0] + 0.5, bottom[3])
        for k in range(int((bottom[3] - bottom[1] - 2.0) / 4.0)):
            top.stack("vdd", draw.M3, draw.M5, (xv[0] + xv[1]) / 2, bottom[1] + 2.0 + 4.0 * k, 1, 1)
    xd = centre(pad_of(ctl, "vdd"))[0]
    riser("vdd", pad_of(ctl, "vdd"), (ylo + yhi) / 2)
    top.stack("vdd", draw.M4, draw.M5, xd, (ylo + yhi) / 2, 1, 1)

    # vss on met5: a ring round the block
    w, h = width, height
    for box in ((0, 0, w, STRIPE), (0, h - STRIPE, w, h), (0, 0, STRIPE, h), (w - STRIPE, 0, w, h)):
        top.put(draw.M5, "vss", *box)
    for box in ctl["vss"] + dac["vss"]:
        cx, cy = centre(box)
        top.stack("vss", draw.M3, draw.M5, cx, cy, 1, 1)
    core_vss = pad_of(core, "vss")
    cx, cy = centre(core_vss)
    top.stack("vss", draw.M3, draw.M5, cx, cy, 1, 1)
    top.put(draw.M5, "vss", cx - 1.0, cy - 1.0, cx + 1.0, h)

    # capacitor bottom plates on vss: out to the ring's side stripes
    bottom = caps["xcdel"][2]
    top.put(draw.M3, "vss", bottom[2] - 0.5, bottom[1], w - 1.0, bottom[1] + 6.0)
    top.stack("vss", draw.M3, draw.M5, w - STRIPE / 2, bottom[1] + 3.0, 1, 1)
    for name in ("xdec", "xcd"):
        bottom = caps[name][2]
        top.put(draw.M3, "vss", 1.0, bottom[1], bottom[0] + 0.5, bottom[1] + 6.0)
        top.stack("vss", draw.M3, draw.M5, STRIPE / 2, bottom[1] + 3.0, 1, 1)

    # label the ports and the probed inner nets
    for net in ("vtune", "ib_vco", "en", "settle"):
        top.label(draw.M3, *centre(pad_of(ctl, net)), net)
    for k in range(7):
        top.label(draw.M3, *centre(pad_of(dac, "fine%d" % k)), "fine%d" % k)
    for net in ("band0", "band1", "band2", "band3", "outp", "outn") + tuple(INNER[:-1]):
        top.label(draw.M3, *centre(pad_of(core, net)), net)
    top.label(draw.M3, *centre(pad_of(pfets, "vring")), "vring")
    top.label(draw.M5, STRIPE / 2, h / 2, "vss")
    top.label(draw.M5, vdd_l[0] + 2.0, (ylo + yhi) / 2, "vdd")
    return top


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/layout/vco.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top = draw_vco(ly)
    faults = top.check()
    for fault in faults:
        print("spacing:", fault)
    ly.write(out)
    box = top.cell.dbbox()
    print("wrote %s: %.1f x %.1f um" % (out, box.width(), box.height()))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
