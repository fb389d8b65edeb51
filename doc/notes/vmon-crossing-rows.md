# Monitor crossing rows: the corners ran twice

The monitor's crossing rows judge its offsets, hysteresis, power, leakage, kick and output levels at -40 and 125 C and 1.71 and 1.89 V on every process. They were written as one row a figure with `at = {temp = [-40, 125], vdd = [1.71, 1.89]}`, which signoff expands to every combination at each corner.

## What failed

The slow corner is itself 125 C and 1.71 V, and the fast corner -40 C and 1.89 V. Each of these corners was therefore simulated twice, once for the plain rows and once as a crossing, and the two runs were the same. A sign-off run made 35 monitor runs where 33 are needed.

## Fix

Each crossing row is now split into four rows of one temperature and one supply each (for example vmon_kick_cold_low, vmon_kick_hot_high). The rows at 125 C and 1.71 V name the typical and fast corners only, and those at -40 C and 1.89 V the typical and slow corners only, each with its reason. Every point is judged once, with the same limits as before. `signoff sim signoff/cuylo.toml vmon` now makes 33 run folders: the three corners, the four crossings at tt, three at ss and three at ff, and the 20 mismatch samples at tt. tests/test_vmon_rows.py checks that each figure is judged exactly once at each of the 13 points.

Note that `signoff sim ... --corner ss` does not apply a row's corners. It still runs all four crossings at ss, the point at 125 C and 1.71 V included, and prints the restricted rows there. Use a run without `--corner` to see the points that a sign-off run judges.
