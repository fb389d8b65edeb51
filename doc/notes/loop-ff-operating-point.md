# Transistor run has no operating point at ff

## What failed

At ff the loop bench's tuning, linear estimate and settling run all finished, and the settling run locked. The transistor run then never started its transient: dynamic gmin stepping, true gmin stepping and source stepping all failed on the whole transistor deck, ngspice fell back to its transient operating point, and the bench ran into signoff's 30-minute limit (design run `signoff sim loop --corner ff`, 21 December).

## Cause

The same deck with the divider replaced by a resistor on fb finds its operating point at once, and the deck with the oscillator replaced still fails, so the divider's operating point is the one that does not converge. At DC the ring sits at its metastable point, so clk_div from the buffer sits between the rails. The divider's TSPC stages then have nodes that no device drives (the precharged and evaluated nodes of each stage with its clock stopped), and their DC values hang on leakage alone. The transient operating point never settles either, because the ring oscillates during it. A stopped clock has no physical steady state in a dynamic divider, so the solver is asked for a point that does not exist.

## Attempts

1. Sparse instead of KLU, a larger gmin and more iterations, and .nodeset on the ring outputs. Each still failed after 100 to 150 s of design runs.
2. .ic holding clk_div at 0 V during the operating point, and .nodeset on clk_div with the ring outputs. Still failed, because with the clock low the dynamic nodes float as before.
3. The transistor run starts the divider from a defined state. The bench lists every node inside the divider from the netlist (218 nodes) and holds each of them, with fb and clk_div, at 0 V by .ic during the operating point. This is the state that the divider has after power-up with its nodes discharged. The rest of the loop solves as usual, with vctrl, vtune and the C1 node preset to the tuning voltage. At t = 0 the divider is released, counts from whatever state its first clock edges leave, and realign parks and restarts it on the third reference edge before any edge is judged.

An attempt with `uic` and initial conditions on every node from a separate operating point without the divider failed after 0.25 ps with a time step too small, because the devices' internal drain and source nodes started at 0 V.

## Result

With attempt 3 the ff operating point converges after dynamic gmin stepping, the ring starts at once and runs at 799.6 MHz, the divider restarts on the third reference edge, and the transistor run finishes. A 70 ns scratch run of the ff deck took 108 s on one thread, and the whole transistor run (restart run and run in lock) took 400 s. The same start is used at every corner, so tt, ss and ff run the same bench.

In the loop bench run at tt, ss and ff with the fine code and the drift monitor (22 December), ff locked with spe_ps 32.8 ps, model_error_pct 14.1 % and the feedback edge 30.1 ps from the reference before the step, all on the schematic.
