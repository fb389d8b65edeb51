# Model bench: random jitter over the limit at tt

## What failed

The model bench at tt, on the oscillator with the fine-tune DAC, estimated 33.5 ps rms of integer-mode random jitter against the specification's 18 ps. The estimate was taken at 800 MHz, where the trimmed loop is narrowest (code 1, 0.83 MHz). The header path carried 33.1 ps of it, the ring 4.2 ps, the filter 2.7 ps and the pump 1.2 ps. The free-running oscillator read -56.3 dBc/Hz at 100 kHz and -90.9 dBc/Hz at 1 MHz.

## Cause

The header share is the oscillator's own. The earlier bench run at tt, on the oscillator before the fine-tune DAC, estimated 14.9 ps at 900 MHz with a 0.90 MHz loop, of which the header gave 14.2 ps, and the free-running oscillator read -66.8 dBc/Hz at 100 kHz. Both read -90.9 dBc/Hz at 1 MHz, so the new oscillator is 10 dB worse at 100 kHz alone, which points to flicker noise on the ring current. The lower bandwidth at 800 MHz suppresses less of it.

## Fix

None in the model bench, which reports the figure as it is. The row stays open until the oscillator's header path is quieter. Both estimates are from benches/noise.py as the model bench calls it, and like every jitter figure here they are estimates from simulated sensitivities and device noise.
