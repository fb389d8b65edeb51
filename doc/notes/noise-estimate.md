# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise and random jitter of Cuylo are estimates built from simulated sensitivities and device noise. Every figure below and every figure that `benches/noise.py` prints is such an estimate on the schematic with estimated wire loads. The calculation lives in model/noise.py and the decks that feed it in benches/noise.py.

## Oscillator

The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise currents into one ring node across the cycle.

1. A short transient finds the period. A transient without kicks and one with 24 triangular charge kicks of 1 fC (20 ps wide) on an internal ring node (xvco.a2 on the present oscillator) then run to the same end, one kick every six cycles, each placed one 24th of a cycle later than the one before. The shift of the rising edges of outp - outn between the two runs, read from three cycles after each kick to the next kick, gives the phase shift per unit charge at that point of the cycle. The voltage step that each kick leaves on the node gives the node capacitance, which only serves to print the normalised function (Gamma, the shift per charge times capacitance times swing).
2. At 24 points spread over one cycle of the run without kicks, the six ring nodes and the ring supply (vring) are held by voltage sources at their simulated values, and .op and .noise run with the default solver (KLU breaks .noise). The noise current into the kicked node is split by device into white (total less the flicker part, at 1 GHz) and flicker (at each offset). The noise current into the held ring supply, from every device of the oscillator and bias block outside the ring stages and band banks, is the header path's noise. It is read at four of the points, ten frequencies a decade, because the header's filters shape it within the band.
3. White noise gives L(f) = 6 mean(h^2 S_white) / (2 (2 pi f)^2), where h is the shift per charge and 6 counts the ring nodes. Each device's flicker is one slow source whose level follows the cycle, so it upconverts through the mean of h times its amplitude. The header noise current moves the frequency by the ring's sensitivity to current into vring (K_I), measured with 20 uA into vring in one short transient against the same run without it, and gives L(f) = K_I^2 S_I / (2 f^2). One more transient at vtune + 20 mV gives Kvco when the caller does not pass it.

## Other sources

| source | how it is obtained | transfer to the output |
|---|---|---|
| ring | ISF and frozen-point noise, above | 1/(1+L) |
| header | supply-path noise current and the ring's current sensitivity | 1/(1+L) |
| filter | .noise of the drawn filter at vtune with the pump output open, through Kvco | 1/(1+L) |
| pump | .noise of the output current with both sides on and vctrl held at the tuning voltage, white part times the on fraction (reset delay / 20 ns) and flicker part times its square, over Kd = Icp / 2 pi | N L/(1+L) |
| PFD, divider | last stage held at mid-supply: white noise charge over half its transition divided by its drive current, for each edge at 50 MHz (the PFD counts two catchers) | N L/(1+L) |
| buffer | the clk_out stage in the same way, one edge a period | none |
| MASH 1-1-1 (fractional mode) | (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4 at fref = 50 MHz, one oscillator period a step of the ratio | N L/(1+L) |

Each shaped spectrum is integrated from 10 kHz to 25 MHz, and the shares are summed in power. The reference clock's own noise is not included.

## Calling the estimate

The model bench calls `benches.noise.estimate` once a corner:

```python
from benches import noise
result = noise.estimate(settings, band, vtune, open_loop, icp, code, reset_delay_s, n=16)
print(f"rj_ps = {result['integer']['rj_ps']:.3f}")
print(f"rj_frac_ps = {result['fractional']['rj_ps']:.3f}")
print("\n".join(noise.report(result)))
```

| argument | meaning |
|---|---|
| settings | the command bench's settings (header, netlist, vdd, dir), as from benches.spice.environment() |
| band, vtune | the oscillator's band and tuning voltage for the carrier |
| open_loop | L(f) as a callable of frequency (Hz), or a table (frequencies, complex gains) covering 10 kHz to 25 MHz |
| icp, code | pump current (A) and its code |
| reset_delay_s | the detector's reset delay, the time both pump sides are on each cycle |
| n | divide ratio (16) |
| kvco_hz_per_v | optional, measured at the operating point when left out |

| result key | contents |
|---|---|
| integer, fractional | rj_ps, shares_ps by source, l_100k_dbc and l_1m_dbc of the output, shaped spectra |
| free_running | the oscillator's ring white, ring flicker and header parts of L(f), linear |
| offsets | the frequency grid (Hz) |
| edge_jitter_s | per-edge jitter of the PFD, divider and buffer stages |

A failed simulation, a missing vector or a garbled rawfile raises an error, so the bench exits non-zero. The estimate took 5.5 to 6.5 minutes a corner on one thread in these runs, on a shared machine.

## Design runs

To estimate the oscillator at one corner outside sign-off, with the drawn filter and a pump current that puts the closed-loop bandwidth at the lowest legal 0.75 MHz, use:

    python3 benches/noise.py --corner tt --band 5 --vtune 0.789 --save build/noise/tt.npz

It builds its own header and netlist from $PDK_ROOT and circuits/ and works in build/noise/CORNER. When you leave out --band and --vtune, it first searches for the band and tuning voltage that give 800 MHz, which takes about five minutes more. The loop in this form assumes Kvco = 247 MHz/V (--kvco) and code 2 (--code), and the reset delay is 320 ps (--reset-delay). `python3 doc/plots/phase_noise.py build/noise/tt.npz` redraws doc/plots/phase_noise.png.

## Results

The figures below come from the design-run command above, through a 0.75 MHz loop, on the schematic with estimated wire loads. They are estimates. The oscillator in main carries the fine DAC and the filtered fixed-share mirror, and the command found its band and tuning voltage for 800 MHz at ss and ff (tt was given the band and voltage that an earlier search found). doc/plots/phase_noise.png shows the tt run.

| figure | tt | ss | ff |
|---|---|---|---|
| command | --corner tt --band 5 --vtune 0.789 | --corner ss (band 3, 0.805 V) | --corner ff (band 8, 0.784 V) |
| free-running L(100 kHz) | -56.4 dBc/Hz | -56.8 dBc/Hz | -56.0 dBc/Hz |
| free-running L(1 MHz) | -90.9 dBc/Hz | -91.8 dBc/Hz | -89.4 dBc/Hz |
| ring alone, L(1 MHz) | -103.8 dBc/Hz | -102.7 dBc/Hz | -104.1 dBc/Hz |
| Gamma rms, Gamma mean | 0.48, 0.26 | 0.55, 0.28 | 0.55, 0.28 |
| locked output L(100 kHz), L(1 MHz) | -73.0, -89.7 dBc/Hz | -73.4, -90.5 dBc/Hz | -72.6, -88.2 dBc/Hz |
| ring share | 4.35 ps | 4.80 ps | 4.23 ps |
| header share | 35.24 ps | 31.89 ps | 39.72 ps |
| oscillator share (budget 12 ps) | 35.5 ps | 32.3 ps | 39.9 ps |
| pump and filter (budget 6 ps) | 3.0 ps | 3.4 ps | 2.6 ps |
| PFD, divider and buffer (budget 4 ps) | 0.02 ps | 0.03 ps | 0.04 ps |
| integer mode, total | 35.6 ps | 32.4 ps | 40.0 ps |
| fractional mode, spread off, total | 36.2 ps | 33.1 ps | 40.5 ps |

The first oscillator, without the fine DAC and the filter, gave the figures below in the same way (band 5 at 0.82 V, band 3 at 0.95 V and band 9 at 0.80 V).

| figure | tt | ss | ff |
|---|---|---|---|
| free-running L(100 kHz), L(1 MHz) | -67.4, -91.3 dBc/Hz | -67.7, -90.7 dBc/Hz | -67.7, -92.5 dBc/Hz |
| ring share, header share | 4.35, 16.06 ps | 4.84, 16.67 ps | 4.05, 14.54 ps |
| integer mode, total | 16.9 ps | 17.7 ps | 15.3 ps |
| fractional mode, spread off, total | 18.1 ps | 18.8 ps | 16.6 ps |

On both oscillators the header path carries almost all of the oscillator's noise, as the design review's R23 found, and on the present one the whole loop misses the specification's 18 ps at every corner. The note on the header's noise gives the cause.

## Checks of the method

The method was checked at tt in scratch design runs. On the first oscillator (band 5, vtune 0.82 V), the function read with kicks of 0.5, 1 and 2 fC agrees within 1.5 % in rms and mean, so 1 fC is well inside the linear range, and a run with 30 kicks and a 2.5 ps time step gave the same ring share (4.34 ps) as the usual 24 kicks at 300 steps a cycle. On the oscillator with the fine DAC (band 5, vtune 0.789 V), 10 fC kicks on vring itself at four points of the cycle left 3.31 to 3.46 mrad/fC against 3.49 mrad/fC from 2 pi K_I, so the header path's transfer through the ring's current sensitivity holds within 5 %. In every run each kick must settle to within 5 % of the largest shift three cycles after it, or the run fails.

## Limits of the estimate

- The six ring nodes are taken as equal, so the kicked node's function and noise stand for all six. outp and outn also drive the buffer and carry a little more capacitance.
- Each device's flicker noise is taken to reach the node with the same sign over the whole cycle, which holds for devices connected to it.
- The white level is read at 1 GHz, near the carrier, where the switch noise that reaches a node through its band capacitor is partly passed.
- The PFD, divider and buffer figures count the last stage of each path only.
