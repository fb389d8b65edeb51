# Detector at the corner crossings

The pfd bench runs at -40 and 125 C and 1.71 and 1.89 V on every process through its crossing rows, which include the slow and cold crossing (ss, -40 C, 1.89 V) and the fast and hot one (ff, 125 C, 1.71 V). The figures below are from `signoff sim signoff/cuylo.toml pfd --corner X` on the schematic, after the reset loop was widened and its resistor changed to res_xhigh_po.

| process | temperature | supply | reset delay (ps) | width step at 10 ps (ps) | dead-zone gain |
|---|---|---|---|---|---|
| tt | 27 C | 1.80 V | 322 | 10.3 | 1.04 |
| tt | -40 C | 1.71 V | 329 | 10.2 | 1.03 |
| tt | -40 C | 1.89 V | 304 | 10.3 | 1.03 |
| tt | 125 C | 1.71 V | 340 | 10.4 | 1.05 |
| tt | 125 C | 1.89 V | 310 | 10.4 | 1.06 |
| ss | -40 C | 1.71 V | 383 | 10.3 | 1.33 |
| ss | -40 C | 1.89 V | 351 | 10.2 | 1.02 |
| ss | 125 C | 1.71 V | 395 | 10.3 | 1.04 |
| ss | 125 C | 1.89 V | 360 | 10.3 | 1.04 |
| ff | -40 C | 1.71 V | 273 | 10.3 | 1.04 |
| ff | -40 C | 1.89 V | 253 | 10.4 | 1.04 |
| ff | 125 C | 1.71 V | 286 | 10.5 | 1.07 |
| ff | 125 C | 1.89 V | 259 | 10.5 | 1.08 |

With the passives set against the process (the crossings note describes how), the delay reads 339 ps at ss with res and cap low (125 C, 1.71 V) and 306 ps at ff with res and cap high (-40 C, 1.89 V), with dead-zone gains of 1.04 and 1.05.

The delay lies inside 250 to 400 ps everywhere. The dead-zone gain stays inside 0.8 to 1.2 at both crossings, which are rows, but reads 1.33 at ss, -40 C and 1.71 V, the slow and cold end at low supply. The detector itself stays linear there (the up and down widths differ by 10.3 ps for a 10 ps offset), so the excess charge at +-10 ps comes from the pump switching near coincident edges. That point is not mended yet, and no dead-zone row covers it.
