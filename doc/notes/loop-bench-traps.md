# Loop bench traps

## Fitted models silently ignored

The first settling run took as long as the whole transistor loop. ngspice had kept the transistor oscillator, buffer and divider from the corner's netlist and printed only "redefinition of .subckt vco, ignored" for the fitted models that followed. The settling run now writes its own netlist without those three subcircuits, and the bench's ngspice wrapper treats any subcircuit redefinition as an error.

## Oscillator slower in the loop than in its tuning runs

With vtune held at the value that gave 800 MHz in the tuning runs, the transistor run's oscillator ran at 794 MHz. The analog top added 3 fF of estimated wiring on outp and outn, two of the six ring nodes, although the oscillator already carries 5 fF on each ring node for its own output routing. The top no longer adds those two, so the tuning runs and the loop see the same ring.

## Realign timing

The divider arms on the falling reference edge after realign rises and restarts on the second rising edge after that. With realign already high at the first reference edge, the registers saw it twice and released the divider a period early. realign now rises 0.4 ns after the first reference edge and falls 0.4 ns after the second, as the reference-domain logic drives it.

## Failed measures

A tuning run that measured 60 oscillator periods ran out of simulated time on the slow bands and left the measure undefined. The tuning runs now measure 20 periods after 10, and any "not available" vector in a log fails the bench.

## make loop failed on a healthy run

`make setup loop CORNER=tt` printed locked = 1 and then ended in "make: *** Error 1", because the row model_agreement had no figure and signoff sim exits non-zero for a row without one. The bench now prints model_error_pct along with the figures of every other row it carries (locked, spe_ps, power_mw).

## Chunked run waiting on a broken deck

The first version of the chunked settling run waited for the marker file of each chunk. A deck with an error leaves an interactive ngspice at its prompt, so the marker never came and a unit test hung. The bench now reads the log once a second while it waits and stops at the first error.

## Time limit on a shared machine

A design run at tt on the machine shared with other simulations (load average 13 to 19 on 8 cores) reached signoff's 30-minute limit in its transistor run after 16.9 minutes of CPU time. The bench's own limit is now 40 minutes, while a corner still takes 17 to 20 minutes of one thread.

## Longer settling with the measured vtune input

With the oscillator's measured vtune input on the fitted oscillator, the settling run needs 7 us at tt and 8 us at ss to drift less than 10 ps over its last microsecond, one and two chunks more than with the 31 fF load. Each chunk costs about 1.3 min of one thread at tt and 1.9 min at ss. The design run `signoff sim signoff/cuylo.toml loop --corner tt --schematic` of 23 December, on the shared machine at a load average of 14 to 17 on 8 cores, then reached the 40-minute limit in its transistor run after about 35 minutes of CPU time. Its transistor deck was then run alone with ngspice in the same folder, and its figures were computed from the run's files with the bench's own functions. The limit has not been raised, so on a loaded machine you can expect this bench to time out until it is shortened.
