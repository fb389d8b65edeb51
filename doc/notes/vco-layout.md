# Oscillator layout

The oscillator is drawn by layout/vco.py with the primitives of layout/drawing.py. Four sub-cells, each in its own file, are placed and wired in the top cell `vco`. `make layout-gds` writes build/layout/vco.gds and the picture doc/plots/vco_layout.png. `make layout` also checks, extracts and reruns the oscillator and the loop at tt on the extraction.

## Floorplan

| Sub-cell | File | Size (um) | Contents |
|---|---|---|---|
| vco_core | layout/vco_core.py | 56.1 x 51.2 | the three stages, the six band banks |
| vco_pfets | layout/vco_pfets.py | 196.6 x 123.8 | every lvt pfet on vdd: headers, cascodes, mirrors |
| vco_ctl | layout/vco_ctl.py | 87.2 x 60.0 | converter, reference, enable, delay and bypass logic, both filter bypass switches, the five resistors |
| vco_dac | layout/vco_dac.py | 174.6 x 23.1 | the fine DAC's 543 unit fingers and its switches |

The block is 288.6 x 259.4 um (74,863 um2, the figure of signoff's drc check). The control cell and the DAC form the bottom row. A channel of ten met3 tracks above the control cell carries the bias nets between it and the pfets, which sit above the channel. The ring core sits on top of the pfets, mirrored so that its vring strap faces the cascodes' vring strap, and a met3 bridge joins the two. The capacitor column to the right of the pfets holds xcdel, xccas and xcflt. xdec and xcd sit left of the core. vss is a 5 um met5 ring round the block and vdd a met5 stripe over the pfets' supply band with a branch up the capacitor column.

In the control cell, the nor that drives dsw stands beside the timer's inverter in the vdd well, and each bypass pfet sits in a well of its own (on pfd and on vcas) above them. settle enters on a met3 pad at the cell's top edge. vcasf leaves the cell on two pads, one at the filter resistor and one at the cascode bypass, and the channel track joins them.

In the core, the three stages stand side by side with the pfet row in an nwell of its own on vring and the nfet row below it. The six ring nodes run as met3 tracks of equal length at a 1.2 um pitch in the channel between the rows, so every node carries the same wire. Each stage sits over its own pair of banks, whose MIM units are stacked with their switches in a lane between the two banks, and the band lines cross every lane on met2. In Magic's extraction (build/extracted/vco.spice) the six ring nodes carry 40.2 to 41.1 fF of wiring capacitance each, a2 and b2 the most.

In the DAC, the 543 unit fingers (1 um, l = 2) stand in 8 rows of 68 with a dummy at each row end. xnd fills the middle rows, and the base and the four largest bits are mirrored left to right and top to bottom, so their centroids coincide with the array's centre. Bits 0 and 1 are one and two fingers and cannot be centred.

The pfets stand in six rows of 15 um fingers. The headers are in the three bottom rows and the cascodes in the three top rows, with xpfd between the xphf row and xpfc, and xpdt in the diffusion between xpht_a and xpht_b. Vertical met3 slots carry vdd, ncas and vring between the rows.

## Checks in the script

Every wire of the top cell is recorded with its net. Before it writes the GDS, the script checks that no two shapes of different nets on met3, met4 or met5 come within the layer's spacing, that no top-level met3 enters a sub-cell except on a port pad of its own net, and that no top-level met4 crosses the core's bank plates. A miss prints the two shapes and the script exits 1.

## Extraction and its merged netlist

Magic extracts each finger as a transistor of its own, 1585 in all. With them the oscillator bench took about two minutes a tuning point against five seconds for the schematic. layout/merge_fingers.py merges each group of parallel fingers of one model, length and finger width into one transistor with nf fingers and the summed junction areas and perimeters, which leaves 102, and keeps every capacitor and resistor segment as Magic wrote it. signoff's pex check takes this netlist (the `extracted` key), after checking that it matches the schematic and holds Magic's capacitance. On band 0 at tt, the first four tuning points of the merged and the unmerged netlist agreed within 0.01 %.

## Extraction ratio

The plan assumed that the extracted ring would run at 0.85 of its schematic. The table gives the measured ratio of the extracted (merged) netlist's frequency over the schematic's, from vtune 0.50 V to 1.20 V, band by band. The schematic has no wire loads, because circuits/vco.spice lost its estimates when the layout came. Both come from `signoff sim signoff/cuylo_vco.toml vco --corner X`, with and without --schematic, on 22 December, and `python3 benches/extraction_ratio.py SCHEMATIC_LOG EXTRACTED_LOG` (`make layout` runs the same at tt).

| band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.54 to 0.55 | 0.56 | 0.52 to 0.53 |
| 1 | 0.58 to 0.59 | 0.59 to 0.60 | 0.57 |
| 2 | 0.63 | 0.63 to 0.64 | 0.61 |
| 3 | 0.66 to 0.67 | 0.67 to 0.68 | 0.64 |
| 4 | 0.69 | 0.70 to 0.71 | 0.67 |
| 5 | 0.72 | 0.73 to 0.74 | 0.69 |
| 6 | 0.74 | 0.75 to 0.77 | 0.71 to 0.72 |
| 7 | 0.76 to 0.77 | 0.78 to 0.79 | 0.73 to 0.74 |
| 8 | 0.77 to 0.78 | 0.79 to 0.80 | 0.74 to 0.75 |
| 9 | 0.79 | 0.80 to 0.81 | 0.76 to 0.77 |
| 10 | 0.80 | 0.81 to 0.82 | 0.77 to 0.78 |
| 11 | 0.81 to 0.82 | 0.83 to 0.84 | 0.79 |
| 12 | 0.82 | 0.83 to 0.84 | 0.80 |
| 13 | 0.83 to 0.84 | 0.84 to 0.85 | 0.81 |
| 14 | 0.84 | 0.85 to 0.86 | 0.81 to 0.82 |
| 15 | 0.85 | 0.86 to 0.87 | 0.82 to 0.83 |

The fast bands lose most, because their switched capacitance is small against the fixed load that the layout adds to every node: the met3 node track across the core, the drain lines down to the banks and the bottom-plate wiring of the MIM units, about 40 fF a node in Magic's extraction. The slow bands are dominated by the switched MIMs and keep 0.82 to 0.87.

The range rows still hold on the extraction with margin except the overlap at ss:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency (MHz) | 351 | 284 | 443 | 600 at most |
| highest frequency (MHz) | 1342 | 1135 | 1567 | 900 at least |
| smallest overlap (%) | 11.2 | 6.59 | 14.2 | 5 at least |
| narrowest span (%) | 20.4 | 17.4 | 21.4 | 16 at least |
| Kvco at 800 MHz (MHz/V) | 252 | 231 | 266 | |
| band at 800 MHz | 4 | 2 | 6 | |

The overlap at ss fell from 10.3 % on the schematic with estimated loads to 6.59 %, because the fixed load narrows the fast bands' steps unevenly. The oscillator was not changed for it, because it still meets its limit.
