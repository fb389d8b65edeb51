# Loop bench in the two-run form

## What failed

The whole transistor loop was first run as one 5 us transient. A 200 ns slice of it at tt took 177 s with KLU (8,637 time points, 744 transistors, 4.8 ms an iteration), so 5 us would take about 74 minutes on one thread, well over the 30 minutes a corner that the specification allows for a single run.

## Cause

Most of the cost is the divider: without it the oscillator, buffer and bias ran a 70 ns tuning run in 8 s, with it in 51 s. Its 383 transistors switch on every oscillator edge, and the 800 MHz carrier keeps the time step near 25 ps for the whole run.

## Fix

The loop bench uses the two-run form that the specification allows, and every figure it prints names its run:

- The settling run keeps the detector, pump, filter, bias and window detector on transistors and replaces the oscillator, buffer and divider by behavioural models fitted at the same corner. The oscillator model is a quadrature pair at f(vtune)/N, where f(vtune) is a quadratic fit to five tuning runs of the settled transistor oscillator in the chosen band, loaded by the transistor buffer and divider, and it loads vtune with the transistor oscillator's measured input (see the notes on settled tuning and on the vtune admittance). The run starts in lock at the tuning voltage for 800 MHz, steps the reference by 2 ns and runs until the offset drifts by less than 10 ps over the last microsecond (see the note on the settling drift). It gives locked (its part), spe_ps, offset_max_ps, fb_error_ppm, settle_us and drift_ps.
- The transistor run has every block on transistors, with the divider discharged for the operating point (see the note on the ff operating point). A restart run finds where the restarted fb edge lands, and the run in lock moves the reference edges after the restart by that amount. It releases hold, runs three cycles in lock, steps the reference by 1 ns so that fb leads, and runs ten reference cycles after the step. It checks that every feedback period holds exactly N oscillator cycles (count_errors), that fb started within 300 ps of the reference (offset_before_step_ps), and that the step lengthens the feedback period (fb_slowed) and moves vctrl by at least a quarter of the linear model's change, in the same direction (correction_ratio, see the note on the start in lock). It gives power_mw, averaged from three cycles before the step to the end.

locked is 1 only when the settling run locks and the transistor run starts in lock, shows the right count and corrects by at least a quarter of the model's change. The linear estimate of bandwidth and phase margin (bw_mhz, pm_deg) comes from the measured pump current, the filter's AC transimpedance with the oscillator attached, and the fitted Kvco. model_error_pct compares the linear model built from the same measurements with both runs (see the note on model agreement).
