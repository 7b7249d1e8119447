# Ring frequency under threshold mismatch

The ring's frequency is set by the current through its replica load and by the swing target. The current
is made from resistor ratios. The bench reference current flows through two resistors in the bias cell
(Rreference_top and Rreference_bottom), so the ring tap holds 50 uA times 5k with no transistor in the
way. The DAC amplifier forces that voltage across a resistor network, and the pass device carries the
network's current into four stage loads in parallel (the replica load). The replica amplifier sets the
loads' gate so that this current drops the swing target that ring_swing makes, and every stage load
takes the same gate. Each stage's tail comes from a common-mode loop, which only sets the swing, so a
tail's mismatch moves the frequency about a third as much as its share of current.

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

The design uses the ring with the divider of vdd again (see the note on the ring's supply pushing,
section "Status"), whose seeded figures are in the last paragraph of this section. The table records the
two swing cells that were taken out.

`make ring-seeds` runs the ring bench's deck at band 4 and code 512 over seeds 1 to 16 at tt, and the
DAC alone through every code on the same instance paths. The frequency is read from 4 to 5 ns. The
first column is from its run in a clean clone of commit dd0bc1c with the redrawn ring_swing of commit
f0b3e12 (schematic, 945 CPU s for the nominal ring and the 16 seeds, two ngspice runs at a time).
The second column is the swing cell of commit 1fd6c4c (clean clone of commit dd0bc1c, 975 CPU s).

| figure | redrawn swing cell | swing cell of 1fd6c4c | rule |
|---|---|---|---|
| frequency without mismatch | 3.8530 GHz | 3.8444 GHz | |
| seeded frequency | 3.7739 to 3.9022 GHz | 3.0930 to 5.1953 GHz | |
| frequency spread, one sigma | 0.957 % | 16.47 % | |
| frequency spread, three sigma | 2.871 % | 49.41 % | at most 3 % |
| mean shift against no mismatch | +0.018 % | +6.887 % | |
| clock spacing, one sigma, worst phase | 1.107 ps | 1.134 ps | at most 2 ps |
| largest code step of any seed | 0.0688 % (code 895 to 896) | 0.0687 % | |
| largest code step, mean plus three sigma | 0.0689 % | 0.0689 % | under 0.1 % |

The spread meets its limit again. Before the swing cell, when the swing target was a divider of vdd, the
ring read 2.531 % at three sigma, 1.089 ps and 0.0688 %.

Phase spacing is read on the buffer outputs, where the samplers take their clocks, about each seed's
mean phase. A code step is the step of DAC current at each code's operating point, taken to the power
0.870 that the nominal ring's frequency follows between codes 0 and 1023 (0.869 with the cell of
1fd6c4c).

## Spread from the swing cell

The ring_swing of commit 1fd6c4c made the swing from the difference of two PMOS diodes' gate-source
voltages, about 0.12 V, and scaled it by 2.45 (ten times the current through two 1.47k resistors over
12k). A threshold offset on any device that set that difference went into the swing at the same scale.
The two reference diodes had 4 fins (10 mV at one sigma each), the amplifier's mirror 2 fins and the
sinks of the two reference branches 8 fins.

To find the share, the frequency deck of `make ring-seeds` was run over the same 16 seeds with the
offsets of some devices set to zero (a script outside the repository, the bench's own deck and seeds,
tt, schematic, commit 1fd6c4c).

| devices with mismatch | spread, one sigma | mean |
|---|---|---|
| every FinFET | 16.47 % | 4.1092 GHz |
| ring_swing only | 16.28 % | 4.1090 GHz |
| every FinFET except ring_swing | 0.85 % | 3.8423 GHz |
| the two reference diodes of ring_swing only | 10.07 % | 4.0301 GHz |
| the three sink stacks of ring_swing only | 9.41 % | 3.7961 GHz |
| the amplifier of ring_swing only (inputs, mirror, tail and its bias) | 8.88 % | 3.9726 GHz |

The three groups of the swing cell add in root sum of squares to 16.4 %, and the rest of the ring keeps
the 0.85 % that it had before the cell. The swing cell must therefore hold its own part near 0.5 % at one
sigma for the ring to meet 3 % at three sigma, about 30 times less than it was. Larger devices alone
would have needed about a thousand times the fins in each group, because the offset falls only as the square
root of the fin count.

ring_swing was therefore redrawn around an sram and an slvt NMOS, whose difference of about 0.21 V needs
a scale of 1.45 instead of 2.45 (see the note on the ring's supply pushing). The pair that sets the swing
is now the sram diode and the slvt sink, 2000 fins each, and the loop that feeds the diode reaches the
swing about five times weaker. Offsets applied one at a time to the cell alone give 0.91 mV (0.30 %) at
one sigma in the swing at tt, against 64.2 mV (21.4 %) for the cell of 1fd6c4c. At the ratio of 0.76
between frequency and swing spread that the old cell showed (16.28 % over 21.35 %), that is about 0.23 %
of frequency. The seeded run with only the swing cell's offsets was not repeated for the new cell. The ring bench
at tt read -0.0262 %/mV at 10 MHz with the new cell against -0.0241 with the old one (see the note on
the ring's supply pushing).

A first draft with 1000 fins in the diode and the sink (0.42 % of swing in the cell) read 1.013 % at one
sigma and 3.040 % at three sigma in `make ring-seeds` (same clone, 980 CPU s), so both were doubled at
the same current. Most of the remaining 0.957 % is the rest of the ring, which read 0.85 % without the
swing cell's offsets at commit 1fd6c4c.
