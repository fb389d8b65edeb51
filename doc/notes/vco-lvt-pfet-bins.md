# Ring oscillator: pfet_01v8_lvt model bins

Two header netlists stopped ngspice with "could not find a valid modelname" on a pfet_01v8_lvt instance.

## Cause

The kit has no pfet_01v8_lvt bin at L = 0.15 um (the shortest is 0.35 um), and none for a total width of 1080 um even with 72 fingers, while 840 um with 56 fingers is found.

## Fix

The cascodes are at least 0.35 um long (now 1 um), and every wide header or cascode is split into instances of 540 to 840 um, each with its own comment. Repeated instances are used, never m=.
