# Divider design

The feedback divider is a chain of four TSPC 2/3 cells (div23) with range extension, so it divides the oscillator clock by any N from 8 to 31. The ratio is captured once per output cycle by a register that the divider clocks itself, and a realign input restarts the count from a reference edge.

## Ports

| cell | port | direction | meaning |
|---|---|---|---|
| div23 | clk | in | cell clock (clk_div for cell 0, fo of the previous cell otherwise) |
| div23 | modin | in | end-of-cycle request from the next cell |
| div23 | p | in | divide by 3 once this cycle when high |
| div23 | parked | in | high while the divider is parked, enables the keepers of the a nodes |
| div23 | fo | out | cell output, clock of the next cell |
| div23 | modout | out | end-of-cycle pulse to the previous cell, one clk period wide |
| divider | clk | in | clk_div from vcobuf |
| divider | ref | in | 50 MHz reference, used only by the realign registers |
| divider | realign | in | restart request from the reference domain, active high |
| divider | n0 to n4 | in | ratio, n0 LSB, 8 to 31 |
| divider | fb | out | divided clock, rail to rail, about 15 fF of load |

## The 2/3 cell

Each cell holds three positive-edge TSPC flip-flops with the logic merged into their first stage: q1 toggles unless q2 is set, q2 (the swallow) is set after q1 when modout and p are high, and modout is set when modin is high and both q1 and q2 are low. fo and modout leave through inverters. Weak nfet keepers hold every node that can float low while the clock is stopped, so the cell keeps its state through the realign park (the note on leakage during the park). The cell counts at 3 GHz at ss and 4 GHz at tt with a cell of its own kind as load (separate runs of one cell dividing by 3), and it still divides correctly at 50 MHz at ss.

## Chain, extension and ratio pipeline

Cell 0 is clocked by a gated copy of clk, cells 1 and 2 by fo of the cell before. fb is an SR latch set by mod0 (the end of the cycle) and cleared by mod2, six clocks before the next end, so its duty cycle is (N - 6)/N.

With n4 low, modin of cell 2 is forced high and cells 0 to 2 count 8 to 15. Cell 3 then also clocks on mod0 so that it starts every 4-cell cycle in the same state, and its p is forced low. The reason is in the note on the range extension.

The ratio passes two registers, each a TSPC flip-flop with a weak keeper on its output. Register A samples n[4:0] when fb falls, which is six clocks before the next fb edge and so far from the reference edge where the modulator changes n. Register B loads the cells when mod0 falls, one clock after the fb edge, after cell 0 has read its bit. The modin switch of cell 2 takes n4 from B one load later. The ratio on n[4:0] when fb falls in cycle k sets the length of cycle k + 2 (the period from fb edge k + 2 to k + 3).

## Realign

The cells have no reset, so a restart stops the clock of cell 0 at the end of a cycle, where the chain state is known, and lets it go on a reference edge. realign is sampled on the falling ref edge after it rises and on the next rising edge (E2). The clock gate closes at the first cycle end after that, with mod0 and fb high, and opens on E3, the rising edge after E2. The first fb rise after E3 comes N clock periods plus realign_delay_ps later. The timing rule is in the note on realign. While realign is low, ref only clocks registers that hold zeros, so it cannot disturb the count.

## Results

From the schematic with estimated wire loads. The first five rows come from signoff sim runs of the divider and realign testbenches at each corner, the last two from a separate deck at 800 MHz and N = 16 with the same clock driver and fb load, which the testbenches do not print. The first five rows are from the divider with its keepers. The power row and the last two rows are from the divider before the keepers were added and were not rerun. With the keepers the testbench prints 0.444, 0.392 and 0.529 mW.

| figure | tt | ss | ff |
|---|---|---|---|
| ratio_errors (24 ratios at the top rate, 7 at 600 MHz, 14 in a walk at 800 MHz) | 0 | 0 | 0 |
| fmax_ok_mhz, rate of the top-rate run | 1900 | 1600 | 2300 |
| power_mw, 800 MHz, N = 16 | 0.331 | 0.306 | 0.361 |
| realign_error_ps | 1.14 | 1.62 | 1.23 |
| realign_delay_ps (clk rising 0.95 ns after ref) | 158 | 322 | 48 |
| clk rising to fb rising, ps | 429 | 566 | 344 |
| clk input, charge drawn on a rising edge over vdd, fF | 3.4 | 3.7 | 3.1 |

## Highest clock rate

The same counting deck with a short walk (8, 31, 9, 22, 8, 15, 16, 8, changing every cycle) was run at rates above the top-rate run. No rate failed, so the limit lies above the highest rate tried.

| corner | rates tried, all counted right |
|---|---|
| ss | 2000, 2400 MHz |
| tt | 2400, 2800 MHz |
| ff | 2800, 3300 MHz |

## Crossings

The counting deck of the divider testbench was also run once, outside signoff, at two crossings of the specification's ranges, with the 600 MHz ratio subset followed by 8, 22, 9 and 31, changing every cycle.

| crossing | clock | wrong periods |
|---|---|---|
| ff, 125 C, 1.71 V (most leakage on the dynamic nodes) | 600 MHz | 0 of 13 |
| ss, -40 C, 1.71 V | 1600 MHz | 0 of 15 |
