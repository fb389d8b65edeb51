# Pump restart after hold

Hold turns off the two output cascodes by switching their gate lines from the cascode bias to the rail, while the masters keep running. This gives no measurable current into vctrl during hold (about 0.1 pA at tt and under 11 pA at ss, 125 C, from a DC operating point of the schematic), but it lets the source device's drain drift to the supply while the cascode is off.

When hold is released the stored charge comes out with the first pulse. In a scratch transient at tt, code 0, 0.85 V, with hold released 2 ns before a 10 ns up pulse, the current into vctrl was 9.9 uA over the first nanosecond, 10.4 uA two to three nanoseconds in, and 6.9 uA eight nanoseconds in, against 6.6 uA settled. This adds roughly 10 fC to the first up pulse after hold, and the down side behaves in the same way on its own first pulse, so the two partly cancel.

You should expect a phase kick of about one nanosecond on the first reference cycle after hold at code 0. If relock needs less, keep the output cascodes biased during hold and steer the current to the dump node instead, at the cost of a series device in each output path.
