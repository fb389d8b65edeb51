# Ring oscillator: start-up and restart bypass

The oscillator's header gate (pfg) sits behind 1.5 MOhm and the cascode gate (vcasf) behind 1 MOhm, each against about 45 pF of MIM and gate capacitance. Both filters are bypassed by a pfet while the bypass signal dsw is low. dsw is the nor of two inputs: the inverted RC timer on en (xrdel, xcdel, xdin), which holds the bypass for about 1.4 us after en rises, and the settle input, which the logic holds high from each start until band search begins. With settle low and the filters settled, both switches see no voltage across them, so they carry no current and the settled operating point is the one without a bypass.

| device | size (W / L, um) | role |
|---|---|---|
| xbypass | 2 / 0.15, pfet_01v8, well on pfd | shorts xrflt (pfd to pfg) |
| xcbypass | 2 / 0.15, pfet_01v8, well on vcas | shorts xrcas (vcas to vcasf) |
| xdor_pa, xdor_pb | 0.84 / 0.15, pfet_01v8, in series | nor of the timer and settle |
| xdor_na, xdor_nb | 0.42 / 0.15, nfet_01v8, in parallel | nor of the timer and settle |
| xncb | 8 / 2, nfet_01v8 | about 40 uA from ib_vco into the vcas diode |
| xpcb | 22 / 1 in two fingers, pfet_01v8_lvt | vcas diode |

## What failed

With only xbypass in place, the first output edge came 7.6 us after en at tt on the schematic. A scratch transient of the first bypass design (both switches 0.42 / 0.15, xncb at 1 / 2 and xpcb at 2 / 1) showed why. When en is low, vcas and vcasf sit at vdd and every cascode is off, including the reference's (xprc), so the reference loop and the fixed mirror cannot start either. xncb sank only 5 uA, which pulled vcas and vcasf down at about 0.25 V/us, and vcasf needed 0.7 V. At 2.8 us after en the ring was still 33 % off its settled frequency.

The same transient for a restart (fine code stepped from 127 to 64 as settle rises) settled pfg through the 0.42 um switch with a time constant of 0.35 us. The frequency came within 0.5 % only 1 us after settle rose, because near 800 MHz 1 mV on pfg moves the frequency by about 0.7 %.

## Fix

xncb now sinks about 40 uA, and xpcb is widened to hold vcas where the 2 / 1 diode held it at 5 uA. A 16 um diode would have set vcas 54 mV lower at tt, because the narrow 2 um device runs at a lower gate-source voltage for its width, so 22 um was chosen. Both switches are 2 / 0.15. The extra 35 uA is drawn whenever the oscillator runs.

The wider diode does not track the narrow one exactly over process and temperature. In scratch transients of band 0 at vtune 1.2 V, vcasf moved as follows against the 5 uA design, and the frequency moved by no more than 0.2 %:

| corner | vcasf change (mV) | header drain-source voltage (V), old / new |
|---|---|---|
| ss, -40 C, 1.71 V | -20 | 0.089 / 0.105 |
| ss, 125 C, 1.71 V | 0 | 0.200 / 0.200 |
| tt, 27 C, 1.8 V | -8 | 0.162 / 0.169 |
| ff, -40 C, 1.89 V | -6 | 0.137 / 0.142 |
| ff, 125 C, 1.71 V | +28 | 0.249 / 0.237 |

## Results

The figures come from scratch transients of the schematic oscillator with the bias block on transistors, band 8 at vtune 0.85 V (behind 20 kOhm and 0.3 pF), 15 fF on each ring output in place of the buffer, and a 40 ps time step. They were run on 23 December 2026. The tt and ff columns and the vcasf table were run without the kit's compatibility mode (`set ngbehavior=hsa`), which signoff sets, and the ss column was rerun with it. Without it, ss read 0.83 us, 0.22 us, -0.027 % and +0.027 %. At tt, band 0 and vtune 1.2 V, vcasf read 1.0617 V both ways, and the frequency was 0.15 % lower with the mode set. The frequency is averaged over 16 periods, and the settled value is a run from the DC solution with settle low. Start-up is the time from en rising (settle held high) to the last reading outside 0.5 % of that value. Restart is the same from settle rising with fine stepped from 127 to 64 at the same instant. The release step is the change in frequency when settle falls, between the 0.3 us before and the 0.5 us after.

| figure | tt | ss | ff |
|---|---|---|---|
| start-up after en (us) | 0.76 | 0.82 | 0.61 |
| restart after settle (us) | 0.20 | 0.23 | 0.17 |
| release step (%) | -0.030 | -0.028 | -0.035 |
| frequency with the bypass held, against settled (%) | -0.005 | +0.030 | -0.030 |

The requirement is 1.6 us at every corner. With the sequencer's wait set to the slowest corner plus 25 %, about 1.03 us, the plan's budget of 2 us is kept. The release step comes from the charge that the switches' gates inject when dsw rises. It decays with the filters' time constants (tens of microseconds), which the loop tracks.

The project's start-up rows judge the same figures on the whole oscillator. The figures here were not rerun on the extracted layout.

## Layout fault met

The m1 link that brings settle to the nor's second gate was first drawn 0.01 um narrower than the via pad it joins, which left notches that both DRC decks flagged as m1 spacing (met1.2). The link now spans exactly the pad's height.
