# Settling run ended before the loop settled

## What failed

The settling run stopped at 5 us and took spe_ps over its last microsecond. At tt the offset still moved 0.6 ps a cycle over the last ten cycles, so spe_ps (23.0 ps) was read on the way and not at the settled value (loop bench at tt, 21 December).

## Cause

The 2 ns step decays with the slow time constant of the zero (R1 C1, 1.4 us at tt), and the transistor detector and pump move the settled offset further once the error changes sign. A scratch run of the tt settling deck to 14 us shows the offset crossing zero near 3.2 us, moving from -14 ps to -47 ps between 4 and 5.6 us, and then staying at -49 ps to within 0.1 ps. The linear model alone still moves 10 ps a microsecond at 5 us.

| end of run (us) | 5 | 6 | 7 | 8 | 10 | 14 |
|---|---|---|---|---|---|---|
| drift over the last microsecond, tt (ps) | -20.9 | -14.8 | -0.9 | -0.4 | -0.1 | 0.0 |

## Fix

The settling run now runs in chunks. ngspice runs interactive on a pipe and pauses at 5 us and then at the end of every further 1 us chunk, up to five chunks (10 us). At each pause the bench reads the data so far and computes the drift, which is the mean offset of the last ten reference edges less the mean of the ten edges that end one microsecond earlier. When the drift is below 10 ps the run is stopped and spe_ps, offset_max_ps and fb_error_ppm are taken over the last microsecond of that run. The bench prints drift_ps and settling_stop_us, and it refuses a run that still drifts after the last chunk. Because the run resumes where it paused, a chunk costs only its own simulated time (about 1.3 min a microsecond at tt and 1.9 min at ss on one thread).

With the settled value, spe_ps at tt is about 49 ps instead of 23.0 ps. It stays within the specification's 150 ps.

| corner | drift at 5 us (ps) | drift at 6 us (ps) | spe_ps | run |
|---|---|---|---|---|
| tt | -29.8 | -4.2 | 45.1 | loop bench at tt, ss and ff, 22 December |
| ss | -12.8 | -9.8 | 43.9 | same run |
| ff | -28.9 | 0.03 | 32.8 | same run |
