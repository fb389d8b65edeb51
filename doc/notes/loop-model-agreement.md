# Model agreement on the phase step

## Figure

model_error_pct compares the linear phase-domain model (model/step.py) with both runs of the loop bench. The model is built at each corner from that run's own measurements: the pump current at the loop's code, R1, C1, C2, R3 and C3 fitted to the filter's AC transimpedances with the oscillator attached, Kvco from the tuning runs, N = 16, and the detector's half-period sampling delay as a sixth-order Pade term in the loop gain.

| run | trajectory | settled level removed | model input |
|---|---|---|---|
| settling | fb minus ref offset at every reference edge from the 2 ns step to the end | mean of the last ten offsets | 2 ns step of the reference |
| transistor | mean vctrl over each of the ten reference periods after the 1 ns step | mean vctrl over the period before the step | 1 ns step of the reference |

Each comparison is the RMS of the difference over the RMS of the transistor trajectory, and model_error_pct is the larger of the two. The specification's limit is 20 %.

## Traps met on the way

### Filter values from the transimpedance to vtune alone

The first fit matched R1, C1, C2, R3 and C3 to the transimpedance from pump current to vtune. That response has only four free coefficients, so a network with R3 6.6 % high and C3 8 % low fitted it to 3e-15 in log error, and the vctrl response built from those values was wrong. The filter deck now writes both vctrl and vtune, and the fit uses both.

### Continuous model against a sampled loop

The pump delivers each edge's charge at the edge, while the linear model spreads it over the following period. Read at the edges, the model lagged a sampled charge-pump loop by about half a period: against a small-step simulation of the ideal sampled loop (tests/test_step.py) it read 6.1 % on the offsets and 18.8 % on the vctrl means with the delay on the pump path. The model is therefore read half a period after each edge, and the vctrl path carries no delay of its own (the delay acts inside the loop). The ideal sampled loop then reads 3.0 % on the offsets and 2.8 % on vctrl, twice the loop gain reads 48 % and 73 %, and 1.25 times the loop gain reads 18 % and 22 %.

## Known answers

tests/test_agreement.py holds the cases of the design review (R13 and R22): the true loop reads 0, twice the loop gain reads 47 % on the settling trajectory and fails, a model that settles at once reads 100 %, and an exact trajectory with 100 ps of static phase offset (or 1 mV on vctrl) added reads near 0.
