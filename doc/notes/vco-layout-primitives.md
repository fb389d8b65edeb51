# Oscillator layout: the drawing primitives and the rules they first missed

layout/drawing.py holds the primitives that the oscillator's layout is drawn
with: a multi-finger transistor (gates on a poly bar above the diffusion,
source and drain columns ending on two met2 straps below it), a 0.35 um
high-resistance poly resistor in straight segments joined in series on met1, a
MIM capacitor with its bottom plate brought out to met2, a tap guard ring, and
via stacks from li up to met5. The oscillator drawn with them is described in
vco-layout.md.

## Run

A scratch cell outside the project (one nfet of two 1 um fingers at l = 2, an
lvt nfet of four 3 um fingers at l = 0.3, an lvt pfet of two 15 um fingers at
l = 1, a 30 um resistor in three segments, a 5.35 um MIM, and two MIMs of
2.6 x 5.35 and 5.35 x 10.85 um) was run through `signoff run --only drc,lvs`
(the kit's KLayout deck, Magic's full rules, Magic extraction and Netgen) on
22 December. The last run of each cell passed both. The extracted netlist
keeps the fingers as separate devices, which Netgen merges, gives each
resistor segment as res_high_po_0p35 with its body length, and gives each MIM's
w along x and l along y, as the schematic states them.

## What failed first, its cause and the fix

- li.5 and m1.5: the contacts in a source or drain column started 0.06 um from
  the diffusion's end, so neither li nor met1 enclosed the end contact by the
  0.08 um and 0.06 um needed on two adjacent edges. Contacts now start 0.08 um
  (licon) and 0.06 um (mcon) in.
- via.5a and m2.5: a column's met1 ended 0.075 um past its via to the strap,
  and the straps ended 0.035 um past their end vias; both need 0.085 um on two
  adjacent edges. Columns now end 0.09 um past the via, straps 0.09 um.
- Magic's licon.9 with psdm.5a: a poly contact lies at least 0.235 um from p
  diffusion, and the gate bar's contacts were 0.19 um from it, as the kit's own
  nfet generator places them. The gate bar was raised by 0.045 um for every
  transistor, n and p alike, so that one drawing serves both.

## Second run: via stacks and a short gate bar

A second scratch cell (an nfet of two 0.5 um fingers at l = 0.5 with its
source taken up a via stack to met4, its drain to met3 and its gate to met2,
and a p guard ring) was run through `signoff run --only drc,lvs` on
22 December. The first try failed four rules; the last run passed both.

- ct.2 (mcon.2): the cuts of a guard ring's side came 0.185 um apart. Each cut
  was snapped to the grid on its own, from a first position off the grid, so
  the pitch alternated between 0.355 and 0.365 um. Now the first cut is
  snapped and the rest follow at the exact pitch.
- licon.8a and li.5: on a gate bar of 1.29 um the poly contacts filled the bar
  to 0.05 um of each end, which left neither direction with the 0.08 um of poly
  and li that both rules ask for. The contacts now start 0.08 um in from the
  ends of the bar.
- m3.6: a single via2 and via3 left a met3 landing of 0.14 um2 against 0.24.
  Every landing pad of a via stack is now widened to its layer's minimum area.

## Guard ring corners

Two sub-cells of the oscillator failed licon.7 and li.5 at the corners of a
ring drawn by `Block.ring`: the cuts of its top and bottom sides ran to within
0.06 um of the ends, so whether a ring passed depended on its length. Every
side's cuts now stay 0.2 um clear of the corners.
