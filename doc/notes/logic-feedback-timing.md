# Logic: feedback-domain timing at 210 MHz

## What failed

The first version of the lock detector missed timing in the feedback domain. A scratch synthesis with Yosys and ABC onto the sky130_fd_sc_hd slow library (ss, 100 C, 1.60 V), timed in OpenSTA with fb at 4.76 ns, ref_clk at 20 ns, the two clocks asynchronous, ideal clocks and a 5 % derate, gave a setup slack of -1.10 ns in the fb domain. The worst path ran from the reference count through a 10-bit subtraction into the window's count difference. The window timer's zero test and reload gave -0.48 ns. In the reference domain the pump-code arithmetic (eight 24-bit and five 32-bit adders) held 1593 of 5092 generic cells, and a path through the spread generator's two adders took 18.6 ns of the 20 ns cycle.

## Cause

The detector subtracted the counts, converted Gray to binary and compared in single cycles sized for the 50 MHz lock rate, while the feedback domain must also meet the 210 MHz that the band search reaches at N = 8 in the fastest band. ABC maps the adders to ripple chains of maj3 cells at about 0.9 ns a bit on that library.

## Fix

The Gray conversion is now done in two registered halves. The window end is a registered flag, so the timer's zero test is off the reload path. The count difference is split into two 5-bit halves with a borrow select and registered before an equality compare with the window length and its two neighbours. The verdict reaches the lock timers four fb cycles after the window ends. The pump code is worked out with one 24-bit adder over 50 reference cycles, and the spread generator applies each step one cycle after it is worked out. The same scratch run then gave a slack of +1.07 ns in the fb domain and +3.7 ns in the reference domain, with 3955 cells. These figures are before placement, with unbuffered nets, so the flow's own run is the one that counts.

The lock timers now compare their runs with limits worked out from the static settings, and the watchdog's loss flag is registered. A scratch run of the stock OpenROAD flow on sky130hd (CORNERS slow and fast, SYNTH_ARGS -noabc, the two clocks as above with a 5 % derate, HOLD_SLACK_MARGIN 0.1 ns) then routed the logic with no DRC or antenna violation, a worst setup slack of +0.27 ns and a worst hold slack of +0.10 ns. It held 769 flops and 5043 cells besides taps and fill, and reported 10.4 mW with fb clocked at 210 MHz. That run was not the project's flow script (make flow), whose own figures are in the note on the logic flow. At 800 MHz in lock fb runs at 50 MHz. OpenROAD's report_power on that routed logic with the typical Liberty (tt, 25 C, 1.80 V), both clocks at 20 ns, placement parasitics and the default switching activity gave 6.21 mW (8.90 mW with fb at 210 MHz). This is over the plan's budget of 2 mW for the logic, though within the specification's 16 mW with the analog blocks' 3.96 mW. It rests on the default activity, and the flow's own figure is the one that counts.
