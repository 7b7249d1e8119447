# Ring supply pushing

The ring's frequency at fixed codes must move at most 0.01 % a millivolt of vdd from DC to 10 MHz and
at most 0.03 % a millivolt at 100 MHz. The first ring took its swing target from a divider at 3/7 vdd and
its current from the reference, so the swing grew with vdd and the frequency fell 0.10 to 0.13 % a
millivolt at DC (model bench, clean clone of commit f0565aa).

## Swing target from two thresholds

The swing target now comes from ring_swing. An amplifier holds an rvt and an slvt PMOS diode at equal
current density, so the 12k resistor carries the difference of their gate-source voltages, about 0.12 V
at every corner and temperature. A sink of ten times that current pulls two 1.47k resistors down from
vdd, so the low level sits 0.30 V under vdd and the common-mode target half of that, and both follow vdd
one for one. The swing is a ratio of resistors times a threshold difference, so neither vdd nor the
resistors' spread moves it. The stages' 40-fin gate capacitors were replaced by 2.6 fF capacitors,
because their value rose about 0.05 % a millivolt with the common mode.

You can see what is left with the ring bench's pushing points (band 4, code 512, the corner's vdd and
5 mV either side, read from 10 to 14 ns) and its ripple run (5 mV at 10 and 100 MHz on every supply,
demodulated over 100 ns from 10 ns). Ring bench through signoff sim, clean clone of commit 5c991ec,
schematic, wire_scale 1 (the same figures as the ring of commit 1fd6c4c, whose proportional units were
weaker):

| corner | DC, %/mV | 10 MHz, %/mV | 100 MHz, %/mV | swing, mV |
|---|---|---|---|---|
| tt | -0.0199 | -0.0241 | +0.0513 | 290.5 |
| ss_hot | -0.0075 | +0.0116 | +0.0614 | 259.6 |
| ss_cold | +0.0089 | +0.0158 | +0.1037 | 252.0 |
| ff_cold | -0.0205 | -0.0192 | +0.0356 | 273.3 |
| ff_cold, passives 15 % slow | -0.0258 | -0.0230 | +0.0429 | 300.2 |

This is five to ten times less than the first ring at DC, but the DC and 10 MHz rows are still missed at
tt and ff_cold and the 100 MHz row at every corner.

## Where the rest comes from

With ideal targets in place of ring_swing (behavioural sources at exactly vdd less 0.30 V and vdd less
0.15 V) the tt ring still read -0.0185 %/mV at DC, -0.0243 at 10 MHz and +0.055 at 100 MHz, so the rest
lies in the stages, whose NMOS pairs and tails sit at a common mode that rises with vdd. Moving the swing
target 0.1 mV a millivolt of vdd changed the DC pushing by -0.017 %/mV, and moving the common-mode
target as much changed it by -0.012 %/mV. A fixed supply-proportional correction of the targets could
cancel tt's -0.02 %/mV, but the corners spread from -0.026 to +0.009 %/mV. At ss_cold the stages reach
only 252 mV of the 300 mV target and the frequency rises with vdd, while at tt and ff_cold it falls, so no
single correction brings every corner within 0.01 %/mV. A regulator for the ring, its replica and its DAC
is the way left, and it has not been drawn.

## Attempts at 100 MHz

Each attempt ran the tt pushing and ripple decks of the ring bench with one change (ngspice outside the
bench, the same decks and read-out).

| attempt | change | 100 MHz, %/mV |
|---|---|---|
| 0 | ring_swing as drawn | +0.0513 |
| 1 | 1 pF from the replica's load node (sink) to vdd, so the replica amplifier sees no ripple | +0.0600 |
| 2 | 500 fF from the DAC amplifier's output (the pass device's gate) to ground | +0.0523 |
| 3 | 500 fF in place of 50 fF on the tails' gate (vtail), so the tails hold their current | +0.0578 |

Ripple on the ring's own supply alone gave +0.0495 %/mV, and on vdd alone (the bias cell and the data
loads) -0.0040, so the ring's supply carries it. With the DAC on a quiet supply it fell to +0.0254, but a
capacitor on the DAC's output node did not reach that path. None of the three attempts helped, so the
row stays open with +0.0356 to +0.1037 %/mV.

## Bench

The bias loops of the new ring ring for about 8 ns after the operating point (at ff_cold with slow
passives the first nanosecond read 1.1 % fast, and a 0.06 % swing with a period of about 6 ns died out by
10 ns), against the 2 ns that the first ring needed. The band table and drift points now start at 4 ns,
where every corner is within 0.02 % of its settled value, and the pushing, ripple and carry decks at 10
ns. The seeded ring reads its frequency from 4 to 5 ns.

ngspice stopped the carry deck twice on a step of 1e-24 s ("Timestep too small"). With a 4 ps step it
stopped on the last step to the end at every corner, and with 10 ps code edges it stopped in the middle
of the edge at ff_cold with slow passives. The deck keeps the band table's 2 ps step and gives the code
lines 20 ps edges.

The longer runs raise the ring bench to 332 to 366 CPU seconds a point (clean clone of commit 5c991ec, on
a loaded machine), against 107 to 143 s before and the 200 s of the CI budget.
