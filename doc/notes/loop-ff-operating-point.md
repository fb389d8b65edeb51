# Transistor run has no operating point at ff

## What failed

At ff the loop bench's tuning, linear estimate and settling run all finish, and the settling run locks. The transistor run then never starts its transient: dynamic gmin stepping, true gmin stepping and source stepping all fail on the whole transistor deck, ngspice falls back to its transient operating point, and the bench runs into signoff's 30-minute limit (design run `signoff sim loop --corner ff`, 21 December).

## Cause, as far as it was run

The same deck with the divider replaced by a resistor on fb finds its operating point at once, and the deck with the oscillator replaced still fails, so the divider's operating point is the one that does not converge. At DC the ring sits at its metastable point, so clk_div from the buffer sits between the rails, and the divider's dynamic TSPC nodes and its realign flip-flops then have no well-defined state. At tt the same deck converges after gmin stepping. The transient operating point never settles either, because the ring oscillates during it.

## Attempts so far

1. Sparse instead of KLU, a larger gmin and more iterations, and .nodeset on the ring outputs: each still failed after 100 to 150 s of design runs.
2. .ic holding clk_div at 0 V during the operating point, and .nodeset on clk_div with the ring outputs: still failed.

## Status

The rows lock and static_phase stay open for ff in signoff/pending. The likely fix is a defined power-up state for the divider (a static reset of the 2/3 cells' flip-flops while clk is not running) or starting the transient from a saved state of the loop at tt scaled to the corner, and it needs a further design round.
