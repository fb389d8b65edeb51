# Release run: the out-of-reach row's records

## What failed

`signoff run signoff/cuylo.toml --release` on a clean clone of 286a831 (23 December 2026) ended SIGNOFF FAIL. Its spec check passed 112 of 113 items, and the one failure was vco_kvco_linearity_cold_high at 8.32 % against 6 % (ss, -40 C, 1.89 V). signoff/pending lists that row with its three attempts, and doc/notes/vco-converter-linearity.md records them, but the row in signoff/parts/vco.toml did not say so. Signoff's row key out_of_reach lets a row that is measured, unmet and pending stand at a release.

The key was added (1641f63) with the three attempts written out as text. The next `--release` run on a clean clone of that commit marked the row as an error, "out_of_reach of vco_kvco_linearity_cold_high: there is no file a 5 uA sink on the converter's source ...". Its spec check ended ERROR, 112 of 113 items passed, in 2231 s.

## Cause

out_of_reach names the attempts' record files, one path for each attempt. It does not take a description. Because the row then had an error and was no longer a plain miss, a normal sign-off run would have ended in error rather than OPEN.

## Fix

The change was reverted (2bc0492), so the row is an open item again, as the last CI run judged it. The remaining step is to write each attempt's record as a file of its own in doc/notes/: the change, the sweep that measured it and its figure. out_of_reach would then list the three paths, and a `--release` run on a clean clone would check the result before the change lands. This was not done here.

Each attempt now has its record (doc/notes/linearity-attempt-sink.md, linearity-attempt-native.md and linearity-attempt-wide-lvt.md), and the row's out_of_reach names the three paths. `signoff run signoff/cuylo.toml --release` on a clean clone of 9aab5c4 (24 December 2026) noted the row as "unmet and recorded as out of reach", passed 144 of 145 spec items and 3 of 3 faults, and ended SIGNOFF OPEN cuylo (not signed off): 3 passed; open: spec.
