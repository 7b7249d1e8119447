# Master and slave latch open together on the ring's clock

At ff_cold the lane made 6 errors in 178 bits with an open eye. A rerun of that lane deck outside CI, with
the ring phases and every data sampler's output written, showed that each of the four data samplers had
decided every bit correctly against the analog input at its sampling instant. The errors came later. A
sampler's output changed either about 5 ps after the rising clock crossing, as intended, or about 140 ps
after it, which is 15 ps after the falling crossing, and then showed the next bit but one. The aligner
took that bit. At tt, after the DAC code of the first pre-check moved by one step, the lane made 1 error
in 145 bits in the same way.

The latches race. The ring gives a near sine of about 230 mV differential peak, with 6.5 mV/ps at the
crossing, so each clock pair passes through its switching region for about 30 ps. The master's track pair
takes a real share of the tail while the differential clock is still 100 mV positive, and with a large
input (about 150 mV) the master flips before the crossing. The slave is still partly transparent then
and follows it. The sampler bench clocked the sampler with 20 ps edges and 100 mVppd data, so it never
showed this.

A single sampler at ff_cold, clocked by a sine like the ring's and fed a 1010 whose edges slide from 20 ps
after to 130 ps before the falling clock crossing, reproduced it. At 400 mVppd the output changed after
the falling crossing in 131 of 196 cycles.

The fix biases each latch towards hold. The divider that biases the AC-coupled clock gates now has a
middle resistor, and the hold gate sits above the track gate. A 59 mV skew cleared the sweep at ff_cold up
to 600 mVppd, but the sampler bench at ss_hot still lost 2 decisions there: the master began to flip while
the clock was still 190 mV positive, since the track switch is not fully off in hold. Single race sweeps
at ss_hot, run outside CI, gave:

| hold skew | decisions lost at 600 mVppd | clock to q |
|---|---|---|
| 59 mV | 2 | 20 ps |
| 100 mV | 0 | 28 ps |
| 150 mV | 0 | 37 ps |

The latch now uses 100 mV, which also cleared the same sweep at tt, ss_cold and ff_cold. The largest
swing at the sampler inputs in the lane runs of the first sign-off was 518 mVppd (ss_cold), so 600 mVppd
covers the lane. The sampler bench now clocks the sampler with a sine of the ring's swing and adds two
race sweeps at 600 mVppd, and it fails if any decision changes after the falling crossing.

## Fast resistors and capacitors at ss_hot

With resistors and capacitors 15 % low on ss_hot transistors (0.665 V, 125 C) the sampler bench lost 2
decisions again, one in each race sweep, at the 100 mV skew. A rerun of the rising sweep's deck with the
slave's outputs written showed the mechanism. The master flips at the falling crossing, while the slave's
track switch still carries part of the tail. The slave's held output falls from 265 mV to about 120 mV
within 12 ps, and where the master's edge comes just before the crossing, the slave does not regenerate
back but follows the master 25 to 40 ps after the crossing. The low resistors raise every tail current by
35 % against the ss_hot corner and shorten the master's output time constant by the same ratio, so the
master flips sooner while the slave's cross pair runs at its highest current density and its lowest
gm/Id.

The skew is set by the middle resistor of the clock-gate divider, and the divider keeps its 26 kohm and
its 0.77 vdd centre. Race sweeps of the bench's own decks at this crossing, run outside CI on the
schematics (the clock to q from the bench's positive offset-ramp deck), gave:

| hold skew | decisions lost at 600 mVppd | clock to q, ss_hot | clock to q, ff hot at 0.665 V |
|---|---|---|---|
| 0.142 vdd (95 mV at 0.665 V), as built | 2 | 26.3 ps | 16.7 ps |
| 0.177 vdd | 2 | 30.7 ps | 21.4 ps |
| 0.2 vdd | 0 | 33.7 ps | 24.6 ps |
| 0.2 vdd, hold switch 48 fins rvt | 2 | | 16.6 ps |

The latch now uses 0.2 vdd (133 mV at 0.665 V, 147 mV at 0.735 V). An rvt hold switch takes back the skew
that its threshold costs, so it does not help here. The larger skew costs 7 to 10 ps of clock to q at
every corner, because the slave opens later at the rising crossing and its hold side keeps a larger
share of the tail while it tracks. For the same reason the ambiguity width and the threshold's
hysteresis grow. The figures after the change are in the table below.

## Result

The sampler bench through signoff sim, on the schematics, after the change:

| point | decisions lost | setup plus hold | clock to q (doubled wires) | ambiguity | CPU |
|---|---|---|---|---|---|
| ss_hot, resistors and capacitors 0.85 | 0 (0 with doubled wires) | 2 ps | 18.1 ps (25.8 ps) | 6.5 mV | 178 s |
| ff_cold transistors, 125 C, 0.665 V | 0 (0) | 2 ps | 23.6 ps (28.6 ps) | 17.5 mV | 188 s |
| ss_hot | 0 (0) | 2 ps | 32.8 ps (43.1 ps) | 16.5 mV | 182 s |
| ss_cold | 0 (0) | 0 ps | 40.9 ps (49.9 ps) | 15.5 mV | 178 s |
| tt | 0 (0) | 1 ps | 36.2 ps (42.8 ps) | 19.5 mV | 193 s |
| ff_cold | 0 (0) | 0 ps | 36.0 ps (40.3 ps) | 23.5 mV (33.5 mV) | 232 s |

Before the change the bench read a clock to q of 26.3 ps (36.5 ps) at ss_hot and 32.5 ps (41.3 ps) at
ss_cold, and an ambiguity width of 5.5 mV at both. The clock to q now lies 7 to 10 ps later at every
corner. The ambiguity width has grown three to four times, to 23.5 mV at ff_cold and 33.5 mV there with
doubled wires, beyond the 20 mV of the vertical budget. That is the price of this fix, and the
threshold's hysteresis that the offset search sees grows with it (see the note on the sampler's
threshold following its last decision).

## Skew returned to 0.142 vdd

The 0.2 vdd skew was not kept. It widened the threshold's hysteresis two to three times (up to 25.6 mV at
ff_cold in the offset bench's 16 slices), so the trimmed offset rose to 6.4 to 10.4 mV against a design
target of 4 mV, and the frozen-code case at ff_cold read 12.01 mV against its 12 mV row (offset bench,
signoff sim, schematic). A 20 mV vertical budget cannot carry an ambiguity width of 23.5 to 33.5 mV at
every corner to protect one crossing. The race at the crossing needs a 600 mVppd input, while the largest
swing at the sampler inputs in the lane runs so far is 518 mVppd (ss_cold, the first sign-off), and the
crossing's low resistors lower the front end's gain.

The latch is back at 0.142 vdd, with the bias cell's replica of a latch in hold (see the note on the
latch's hot swing) kept. The sampler bench through signoff sim, on the schematics, then gave:

| point | decisions lost | setup plus hold | latch swing | clock to q (doubled wires) | ambiguity | CPU |
|---|---|---|---|---|---|---|
| tt | 0 (0) | 1 ps | 295.3 mV | 27.9 ps (35.0 ps) | 5.5 mV | 163 s |
| ss_hot | 0 (0) | 1 ps (2 ps) | 283.3 mV | 25.6 ps (36.6 ps) | 7.5 mV | 160 s |
| ss_cold | 0 (0) | 0 ps | 281.8 mV | 33.3 ps (43.2 ps) | 3.5 mV | 167 s |
| ff_cold | 0 (0) | 0 ps | 308.1 mV | 26.6 ps (31.3 ps) | 8.5 mV (9.5 mV) | 166 s |
| ff_cold transistors, 125 C, 0.665 V | 0 | 1 ps | 271.4 mV | 15.9 ps | 7.5 mV | 108 s |
| ss_hot, resistors and capacitors 0.85 | 2 | | | | | |

The race at ss_hot with fast passives stayed unmet at this point (row latch_race_fast_passives), with
the four skews tried above as its attempts.

## What the slave takes

With the sampler clocked through a clock buffer as in the lane (see the note on the sampler bench's
clock), the crossing still lost one decision in each race sweep, in the cycle whose data edge has its
middle 9.4 ps before the falling clock crossing (sampler bench through signoff sim at commit 321a375,
ss_hot, resistors and capacitors 0.85). A rerun of the rising sweep's deck with the clock switches'
currents and the slave's outputs written (outside CI) shows the sequence. Voltages are differential:

| after the falling crossing | 0 ps | 5 ps | 10 ps | 15 ps | 25 ps | 40 ps |
|---|---|---|---|---|---|---|
| clock | 5 mV | -26 mV | -52 mV | -75 mV | -110 mV | -143 mV |
| master output | 109 mV | -29 mV | -191 mV | -253 mV | -272 mV | -267 mV |
| slave output | 275 mV | 235 mV | 161 mV | 107 mV | 27 mV | -238 mV |
| slave's track switch | 133 uA | | 108 uA | | | |
| slave's hold switch | 330 uA | | 358 uA | | | |

The master's outputs, which are the slave's data inputs, are the node that moves. The master starts to
track about 10 ps before the crossing and swings through its full 270 mV within 15 ps after it. The
slave's track switch still carries 29 % of its tail at the crossing and 23 % 10 ps later, because the
buffered clock moves each switch gate by only 5 mV/ps and the hold gate sits 0.142 vdd above the track
gate. The master's full swing steers all of that current through the slave's data pair against the held
output, while the slave's cross pair, at the highest current density of any corner and so at its lowest
gm/Id, regenerates slowly. The slave's output falls below the point where the cross pair balances the
data pair, and 30 ps after the crossing it follows the master. In the cycle before, the master crossed
zero 3.3 ps later, the slave's track current had fallen further when the master reached full swing, and
the slave's output dipped from -285 mV to -95 mV and came back.

## Slave with its own hold skew

The master's hold skew sets the threshold's hysteresis, since its hold side keeps part of the tail while
it tracks, but it is the slave's skew that decides this race. For the attempts below the divider that
biases the clock gates took its middle resistor from a parameter, hold_skew, with its 26 kohm and its
centre at 10/13 vdd kept, so that the sampler level could give the slave a skew of its own while the
master kept 0.142 vdd.

Race sweeps of the bench's decks at the crossing, with the slave's skew alone changed through that
parameter and the master at 0.142 vdd (clock to q from the positive offset-ramp deck):

| attempt | decisions lost at 600 mVppd | clock to q | run |
|---|---|---|---|
| slave at 0.142 vdd, as built | 2 | 13.8 ps | sampler bench, signoff sim, commit 321a375 |
| slave at 0.2 vdd | 2 | 20.8 ps | race sweeps outside CI |
| slave at 0.22 vdd | 0 | 23.2 ps | race sweeps outside CI |
| slave at 0.24 vdd | 0 (0 with doubled wires, 0 in a sweep of 1.25 ps steps) | 25.6 ps (34.2 ps) | sampler bench, signoff sim, commit 913631a; the fine sweep outside CI |
| slave at 0.25 vdd | 0 (0 with doubled wires) | 26.8 ps (35.5 ps) | sampler bench, signoff sim, commit 6d5c0d3 |
| slave at 0.3 vdd | 0 | 32.9 ps | race sweeps outside CI |
| both latches' hold switch 56 fins, skew 0.142 vdd | 0 | 20.9 ps | race sweeps outside CI |
| both switches of both latches 56 fins | 2 | 15.1 ps | race sweeps outside CI |

A slave at 0.24 vdd clears the race with 0.02 vdd to spare, leaves the master, the aperture, the ambiguity
width and the hysteresis as they were, and costs about 10 ps of clock to q at every corner. With it the
sampler bench met its rows at every corner and at both crossings, the offset bench read the same figures as
before at ff_cold, ss_hot and ss_cold (4.79, 2.79 and 2.23 mV after trim, 5.70, 3.85 and 3.85 mV with
frozen codes), and the model bench at ss_hot read a margin of 0.7478 UI (all through signoff sim at
commit 913631a, schematic).

It was not kept, because the offset bench at tt then found no operating point for its sixteen slices
at -40 C (gmin and source stepping failed, and so did its retry from the operating point's node
voltages). At 0.25 vdd the same happened at ff_cold and 125 C. The first 3 ps of the failing decks, rerun
outside CI with the slave's skew changed, show the trend:

| slave's hold skew | tt, -40 C | ff_cold, 125 C |
|---|---|---|
| 0.142 vdd | converges in dynamic gmin stepping | converges in dynamic gmin stepping |
| 0.2 vdd | converges only in source stepping | converges in dynamic gmin stepping |
| 0.22 vdd | converges only in source stepping | converges in dynamic gmin stepping |
| 0.24 vdd | fails | converges in dynamic gmin stepping |
| 0.25 vdd | | fails |

A hold switch of 56 fins against a track switch of 40 shifts the tail towards hold in the same way,
through the switches' conductance rather than their gates, in both latches. It cleared the race and
raised the held swing at the crossing to 273.2 mV (313.9 mV at ff_cold), but the offset bench's deck at
tt and -40 C again found no operating point, while the same deck at ff_cold and 125 C converged (first
3 ps outside CI). More gmin and source steps (100 each) did not help either deck.

A start with every latch set to state 0 was tried on the slave at 0.24 vdd. A .nodeset of each master's
and slave's outputs let the tt deck's own transient operating point converge in dynamic gmin stepping
(first 3 ps, outside CI), but the offset bench's retry, whose plain op was given the same .nodeset,
still failed at tt and -40 C after 259 s (offset bench run outside CI on the schematics, with the retry
changed on a copy), so neither the retry nor the slave was changed.

The operating point is solved with the clock at its crossing, which is exactly where the race is
decided. A slave that holds firmly enough there to ignore the master's swing also ignores its input at
DC, so each slave has several operating points, and sixteen of them defeat the stepping. The difficulty
lies in the benches' operating point rather than in the circuit's operation, since a running clock never
rests at its crossing. A slave with its own skew can return once every bench that holds several samplers solves its operating point with the clock
away from its crossing, or sets each slave's outputs from its master's.

The sampler's slave is back at 0.142 vdd, and the divider has fixed values again, as before these
attempts. The race at ss_hot with fast passives stays unmet (row latch_race_fast_passives), with the
attempts above and those of the earlier sections on record.

## Operating point with the slaves open

The latch's clock gates are AC-coupled (20 fF) and biased through 20 kohm from the divider, so at DC every
gate sits at its divider bias whatever the clock source gives. Every bench therefore solves its operating
point with each latch at its crossing, and moving the clock source's phase alone does not change the
operating point.

For this attempt the slave was given its own hold skew of 0.24 vdd again, through the cell's hold_skew
parameter (the floorplan's tool now reads the subcircuit's parameters and the instance's values), and the
offset bench was changed to start away from the crossing. Its clock starts at its low extreme (the sine's
phase is 270 degrees at t = 0), where each master tracks. An .ic card holds each latch's clock gates for
the operating point only. The master's gates take the values that the clock's low extreme gives them
through the coupling capacitors, with a coupling of 0.91 (AC at tt, 4 GHz). The first rising crossing
then comes a quarter period after t = 0, and every edge, pause, code change and reading of the deck moves
with it, so the measurements are taken at the same clock instants as before.

Holding the slave's gates at their own low-extreme values, with the slave firmly held, did not help. The
offset bench at tt converged at 25 C and in its -40 C characterisation, as the crossing had, but its -40 C
residual deck (the codes found at 125 C) again found no operating point, and neither did its retry. The
first 3 ps of that deck, rerun outside CI, converged in source stepping once the slave's hold gate was held
at ground for the operating point, so that every slave is open and follows its master. A held latch has
several operating points, and it is this multiplicity, not the clock level, that defeats the stepping.

The bench therefore holds each slave's hold gate at ground and its track gate as with the clock high. The
hold gate's coupling capacitor then starts about 0.72 V away from its steady charge and recovers through
the 20 kohm feed with a time constant of about 0.44 ns. The first edge is placed six periods after the
first rising crossing, where the error is about 21 mV, against the slave's 168 mV skew at 0.7 V.

The offset bench and the sampler bench through signoff sim with this start and the slave at 0.24 vdd, on
the schematics:

| point | offset after trim | offset with frozen codes | hysteresis | result | CPU |
|---|---|---|---|---|---|
| offset, tt | 2.59 mV | 4.23 mV | 3.80 mV | met, no retry | 501 s |
| offset, ff_cold | 4.58 mV | 5.70 mV | 7.14 mV | met, no retry | 351 s |
| offset, ss_hot | 2.79 mV | 3.71 mV | 3.82 mV | met, no retry | 356 s |
| offset, ss_cold | 2.19 mV | 3.85 mV | 2.02 mV | met, no retry | 345 s |

| point | decisions lost | setup plus hold | clock to q (doubled wires) | latch swing | ambiguity | CPU |
|---|---|---|---|---|---|---|
| sampler, ss_hot, resistors and capacitors 0.85 | 0 (0) | 1 ps (2 ps) | 25.6 ps (34.2 ps) | 253 mV | 4.5 mV | 583 s |

The race at the crossing is met. The swing there stays short of 270 mV, as it was with the latch as built
(252.9 mV). No row holds the swing at that crossing, and the shortfall stands in the pending list. The
sampler, trim and model benches and the lane still solve their operating point with every clock gate at
its divider bias. Their decks hold at most eight samplers, and they converged at every corner with the
slave at 0.24 vdd (see the result below).

## Result on the buffered clock

The sampler bench through signoff sim with the buffered clock and the latch as built (commits 321a375
and c8ba1ef hold the same circuit), on the schematics:

| point | decisions lost | setup plus hold | latch swing | clock to q (doubled wires) | ambiguity | CPU | commit |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 ps | 298.6 mV | 26.1 ps | 3.5 mV | 159 s | c8ba1ef |
| ss_hot | 0 (0) | 1 ps (1 ps) | 287.9 mV | 28.0 ps (39.4 ps) | 7.5 mV | 158 s (158 s) | 321a375 |
| ss_cold | 0 (0) | 0 ps (0 ps) | 284.5 mV | 31.0 ps (41.9 ps) | 3.5 mV | 157 s (160 s) | 321a375 |
| ff_cold | 0 | 0 ps | 310.7 mV | 21.3 ps | 1.5 mV | 183 s | c8ba1ef |
| ff_cold transistors, 125 C, 0.665 V | 0 | 1 ps | 277.4 mV | 18.0 ps | 5.5 mV | 212 s | c8ba1ef |
| ss_hot, resistors and capacitors 0.85 | 2 | 3 ps | 252.9 mV | 13.8 ps | 4.5 mV | 170 s | 321a375 |

The bench no longer stops on a lost race, so the last row has its figures. Its swing is short of 270 mV,
as the note on the latch's hot swing describes.

## Result

The sampler's slave now holds 0.24 vdd, and the offset bench starts with its slaves open. In the release
run of commit 77f5107 (`signoff run signoff/revolvingphase.toml --release` on a clean clone, schematics)
every bench that holds the sampler ran at each of its points with this latch:

| bench | figures |
|---|---|
| sampler | no decision lost at any point, ss_hot with resistors and capacitors 0.85 included; setup plus hold 1 and 0 ps at ss_hot and ss_cold (1 and 0 ps with doubled wires); held swing 288.0, 284.4, 298.7 and 310.7 mV at ss_hot, ss_cold, tt and ff_cold, 277.5 mV on ff_cold transistors at 125 C and 0.665 V, 253.0 mV at the fast-passives crossing |
| offset | after trim 2.59, 2.79, 2.19 and 4.58 mV, with frozen codes 4.23, 3.71, 3.85 and 5.70 mV (tt, ss_hot, ss_cold, ff_cold), every deck converging without the retry |
| model | margin 0.7478 to 0.7638 UI |
| lane | 0 errors at every corner and with doubled wire loads |

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
