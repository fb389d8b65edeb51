# Loop bench traps

## Fitted models silently ignored

The first settling run took as long as the whole transistor loop. ngspice had kept the transistor oscillator, buffer and divider from the corner's netlist and printed only "redefinition of .subckt vco, ignored" for the fitted models that followed. The settling run now writes its own netlist without those three subcircuits, and the bench's ngspice wrapper treats any subcircuit redefinition as an error.

## Oscillator slower in the loop than in its tuning runs

With vtune held at the value that gave 800 MHz in the tuning runs, the transistor run's oscillator ran at 794 MHz. The analog top added 3 fF of estimated wiring on outp and outn, two of the six ring nodes, although the oscillator already carries 5 fF on each ring node for its own output routing. The top no longer adds those two, so the tuning runs and the loop see the same ring.

## Realign timing

The divider arms on the falling reference edge after realign rises and restarts on the second rising edge after that. With realign already high at the first reference edge, the registers saw it twice and released the divider a period early. realign now rises 0.4 ns after the first reference edge and falls 0.4 ns after the second, as the reference-domain logic drives it.

## Failed measures

A tuning run that measured 60 oscillator periods ran out of simulated time on the slow bands and left the measure undefined. The tuning runs now measure 20 periods after 10, and any "not available" vector in a log fails the bench.
