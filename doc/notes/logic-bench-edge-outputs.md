# Logic bench: outputs that change between reference edges

## What failed

In the first runs of the logic bench, every loop closure and every relock began with a large down pulse. In an early run of coldstart_600 the model pulled vctrl from 0.85 V to 0.64 V within 100 ns of the loop closing (603 MHz to 569 MHz). Lock still came, about 20 us after the start write, so no check caught it.

## Cause

The model read the logic outputs once, just after each rising reference edge, and applied that edge with the outputs read after the edge before it. The logic releases hold on the falling reference edge, half a cycle before the first reference edge that the detector must compare. The model therefore let that reference edge pass with hold still high, and the feedback edge that followed it drove the pump down alone for a whole reference period. The same delay applied to every output of the fb domain.

## Fix

The bench now also reads the outputs just before it drives each rising reference edge, and the model applies those before it takes the edge. The closure in coldstart_600 now moves vctrl smoothly from 0.851 V towards its locked value of 0.833 V, and late is not set. The logic was not changed.
