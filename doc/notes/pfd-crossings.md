# Detector at the corner crossings

The pfd testbench was run once outside CI at two crossings of the specification's ranges, with scratch model headers: ss process at -40 C and 1.71 V, and ff process at 125 C and 1.71 V (res and cap as in the ss and ff corners).

| case | reset delay (ps) | width step at 10 ps (ps) | dead-zone gain |
|---|---|---|---|
| ss, -40 C, 1.71 V | 405 | 10.3 | 1.34 |
| ff, 125 C, 1.71 V | 304 | 10.3 | 1.05 |

The slow, cold crossing misses the 400 ps bound by 5 ps, and its charge gain at +-10 ps is 1.34 times the gain at +-200 ps, outside the 0.8 to 1.2 row. The detector itself stays linear there (the up and down widths differ by 10.3 ps for a 10 ps offset), so the excess gain comes from the pump switching near coincident edges, not from a dead zone. Neither case is mended yet and neither is a row yet. To mend the delay, you can shorten the reset resistor by about 1 um, which moves every corner down by about 15 ps and leaves the ff corner (258 ps) with less margin.
