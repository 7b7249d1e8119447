# Ring frequency under threshold mismatch

The ring's frequency is set by the current through its replica load and by the swing target, and both
are now made from resistor ratios. The bench reference current flows through two resistors in the bias
cell (Rreference_top and Rreference_bottom), so the ring tap holds 50 uA times 5k with no transistor in
the way. The DAC amplifier forces that voltage across a resistor network, and the pass device carries
the network's current into four stage loads in parallel (the replica load). The replica amplifier sets
the loads' gate so that this current drops 3/7 of vdd, and every stage load takes the same gate. Each
stage's tail comes from a common-mode loop, which only sets the swing, so a tail's mismatch moves the
frequency about a third as much as its share of current.

## What failed

The first ring moved 17 to 23 % at one sigma. Its tails mirrored a 10-fin reference diode at 5 uA a fin,
where one sigma of that diode alone is about 10 % of the ring current, and its DAC and replica used
mirrors of 1 to 4 fins. The stage also switched so incompletely that its frequency followed the ratio of
stage current to replica current two to three times over: 5 mV on every stage tail moved it by -16 %,
5 mV on the replica tails by +23 % (exploratory deck of the old cells, tt, schematic).

## Attempts

Each line is the one-sigma frequency spread at band 4, mid code, tt, on the schematics, from
exploratory decks with the ring's own bias and ideal stand-ins for the buffers, run outside CI. The sum
is the root sum of squares of every FinFET's one-sigma offset applied alone.

| attempt | change | spread, one sigma |
|---|---|---|
| 1 | resistor reference and resistor DAC, replica load carrying the DAC current, cross pairs kept, 8-fin replica load, one-stage amplifiers | 3.0 % (16 seeds) |
| 2 | no cross pair, degenerated tails, loads as stacks of three slvt devices beside a 6.2k resistor, replica of four loads, 1600-fin amplifier inputs | 1.05 % (sum) |
| 3 | two-stage amplifiers with 800 and 1600-fin mirrors, wider output device in each stack | 0.82 % (sum) |
| 4 | the cells as built, with their buffers and the buffers' sampler clock load | 0.845 % (16 seeds) |

The largest remaining parts in attempt 3 were the replica load (0.5 %), the DAC amplifier's mirror and
inputs (0.3 % each) and the stage loads (0.36 % together).

## Result

`make ring-seeds` runs the ring bench's deck at band 4 and code 512 over seeds 1 to 16 at tt, and the
DAC alone through every code on the same instance paths. Its last run, after the node capacitors were
resized for the crossed corners (3.3 fF fixed, band capacitors 0.6, 1.2 and 2.4 fF), gave these figures
(schematic, 1420 CPU s for the 16 seeds).

| figure | value | rule |
|---|---|---|
| frequency spread, one sigma | 0.844 % | |
| frequency spread, three sigma | 2.531 % | at most 3 % |
| mean shift against no mismatch | -0.048 % | |
| clock spacing, one sigma, worst phase | 1.089 ps | at most 2 ps |
| largest code step of any seed | 0.0686 % (code 895 to 896) | |
| largest code step, mean plus three sigma | 0.0688 % | under 0.1 % |

Phase spacing is read on the buffer outputs, where the samplers take their clocks, about each seed's
mean phase. A code step is the step of DAC current at each code's operating point, taken to the power
0.868 that the nominal ring's frequency follows between codes 0 and 1023.
