# Pump dump buffer headroom

## What failed

The dump buffer was first two single-stage amplifiers sharing one output, an nfet pair with a standard pfet mirror load and a pfet pair with an nfet mirror load. At 1.2 V the dump node sat 92 mV below vctrl at tt and 111 mV below at ss.

## Cause

The standard pfet mirror diode needs about 1.1 V, so its node sat near 0.47 V while the nfet pair's gate was at 1.2 V. The pair device on the diode side fell into triode, and the amplifier lost its gain at the top of the control window. The pfet pair cannot help there, because its tail runs out of headroom above about 1.05 V at 1.71 V supply.

## Fix

The nfet pair's mirror load is now pfet_01v8_lvt (4 by 2 um). The dump node follows vctrl within 12 mV from 0.5 to 1.2 V at every corner (DC sweep of the schematic). With the bias block's ib_cp of 18 to 20 uA at 125 C and 1.71 V, the dump node sits 16 to 32 mV below vctrl at 1.2 V (the note on the pump on the bias block at the crossings). Longer input and load devices were tried for more gain and made the ss corner worse (37 mV at 1.2 V), because the longer devices need more headroom.

An offset between dump and vctrl moves charge between the cascode drain nodes and vctrl at every switch event, about 20 fF times the offset, which is why the static phase error at code 0 moves with vctrl.
