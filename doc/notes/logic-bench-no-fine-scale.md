# Logic bench: drift cases without a fine DAC scale

## What failed

With the model bench's generated parameters (model/params/tt.json), drift_slower and drift_faster fail. The logic steps fine as it should, but the oscillator does not move. In drift_slower vctrl ends at 1.168 V instead of inside 0.60 to 1.10 V. In drift_faster vctrl falls to 0.470 V, outside the control window, and ends at 0.488 V. Every other case passes on that file.

## Cause

The oscillator in the design has no fine DAC yet, so the model bench measures it at fine = 64 alone and writes a fine scale of one point (1.0 at code 64). The loop model then gives the same frequency at every fine code. The bench's own file (tests/cases/logic_params.json) carries the plan's fine reach instead, and both drift cases pass on it.

## Fix

None in the logic or the bench. The drift cases stay in and count as failures of the logic bench, with a check named fine_scale_in_parameters that says why. Under pytest they are strict expected failures while the parameter file has a one-point fine scale, and the listing drops away by itself once the model bench writes a measured scale.

The model bench has since measured the fine DAC (0.901 to 1.093 of the middle code's frequency from code 0 to code 127 at tt) and regenerated the file. Both drift cases pass on it.
