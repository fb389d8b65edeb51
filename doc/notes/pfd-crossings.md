# Detector at the corner crossings

The pfd bench is judged at -40 and 125 C and 1.71 and 1.89 V on every process, through its crossing rows and the plain ss and ff corners (the rows leave out ss at 125 C, 1.71 V and ff at -40 C, 1.89 V, which are those corners' own runs). The points include the slow and cold crossing (ss, -40 C, 1.89 V) and the fast and hot one (ff, 125 C, 1.71 V). The figures below are from `signoff sim signoff/cuylo.toml pfd --corner X` on the schematic, after the reset loop was widened and its resistor changed to res_xhigh_po, and with the bench's measured cycles moved past the pump's recovery from hold (see below).

| process | temperature | supply | reset delay (ps) | width step at 10 ps (ps) | dead-zone gain |
|---|---|---|---|---|---|
| tt | 27 C | 1.80 V | 322 | 10.3 | 1.04 |
| tt | -40 C | 1.71 V | 329 | 10.2 | 1.03 |
| tt | -40 C | 1.89 V | 304 | 10.2 | 1.03 |
| tt | 125 C | 1.71 V | 340 | 10.4 | 1.05 |
| tt | 125 C | 1.89 V | 310 | 10.4 | 1.06 |
| ss | -40 C | 1.71 V | 383 | 10.2 | 1.02 |
| ss | -40 C | 1.89 V | 351 | 10.2 | 1.02 |
| ss | 125 C | 1.71 V | 395 | 10.3 | 1.04 |
| ss | 125 C | 1.89 V | 360 | 10.3 | 1.04 |
| ff | -40 C | 1.71 V | 273 | 10.4 | 1.04 |
| ff | -40 C | 1.89 V | 253 | 10.3 | 1.04 |
| ff | 125 C | 1.71 V | 286 | 10.5 | 1.07 |
| ff | 125 C | 1.89 V | 259 | 10.5 | 1.08 |

With the passives set against the process (the crossings note describes how), the delay reads 339 ps at ss with res and cap low (125 C, 1.71 V) and 306 ps at ff with res and cap high (-40 C, 1.89 V), with dead-zone gains of 1.04 and 1.05.

The delay lies inside 250 to 400 ps everywhere, and the dead-zone gain inside 0.8 to 1.2 at every point. The four ss rows were rerun on 23 December 2026 with `signoff sim signoff/cuylo.toml pfd --corner ss -j 1 --schematic --samples 0` and agree with the table within 0.3 ps and 0.01 (394.7, 382.7, 350.9 and 360.2 ps). The tt and ff rows were not rerun. The passive crossings were run before the bench change below, so their dead-zone gains are the old bench's.

## Dead-zone gain at ss, -40 C, 1.71 V

The first version of the bench read a dead-zone gain of 1.33 at ss, -40 C and 1.71 V, the slow and cold end at low supply, while the detector itself stayed linear there (the up and down widths differed by 10.3 ps for a 10 ps offset). That point is not a row, but it lies inside the specification's ranges.

The bench released hold 4 ns before the first reference edge and measured the charge at 0 ps in the second cycle and at +10 and -10 ps in the third and fourth. A run of the same deck at that point with twenty cycles (ten at 0 ps, then +10, -10, -10, +10, +200, -200, -200 and +200 ps) showed that the pump's net charge at 0 ps was still settling from hold in those cycles.

| cycle at 0 ps | 2 | 3 | 4 | 5 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| charge into vctrl (fC) | 2.333 | 1.706 | 1.553 | 1.518 | 1.511 | 1.509 | 1.509 |

The drift of 0.63 fC and then 0.15 fC a cycle landed in the +-10 ps difference, which is only 0.48 fC at the nominal gain, and it inflated the gain by a third. Once settled, the same run gave +10 and -10 ps charges of 1.755 and 1.260 fC in either order, and a gain of 1.02.

The bench now runs eight cycles at 0 ps and measures the eighth, then +10, -10, +200 and -200 ps, so every figure is taken after the pump has settled. The detector and the pump are unchanged, and the reset delay moved by less than 1 ps at every point. The recovery itself is the pump's behaviour after hold, which the note on the pump's restart after hold describes. The pump bench takes its static phase error from the second cycle after hold in the same way, so its figures at the slow and cold end include part of that recovery. This bench still feeds the pump from a stand-in for the bias block (an ideal 10 uA ib_cp and a copy of VDD/2 over one res_high_po for icp_ref), as the pump bench also does (design review R42 plans the pump bench on the bias block itself).
