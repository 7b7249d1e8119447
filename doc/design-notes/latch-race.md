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

The race at ss_hot with fast passives stays listed as unmet (row latch_race_fast_passives), with the four
skews tried above as its attempts.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
