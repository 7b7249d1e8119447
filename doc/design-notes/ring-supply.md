# Ring supply pushing

The ring's frequency at fixed codes must move at most 0.01 % a millivolt of vdd from DC to 10 MHz and
at most 0.03 % a millivolt at 100 MHz. The first ring took its swing target from a divider at 3/7 vdd and
its current from the reference, so the swing grew with vdd and the frequency fell 0.10 to 0.13 % a
millivolt at DC (model bench, clean clone of commit f0565aa).

## Status

The design uses that first ring again. The swing references below (commits 1fd6c4c and f0b3e12) were
taken out after the CI run of commit 9d3f871, because the seeded transistor lane stopped at ff_cold
with them. The whole lane deck's operating point did not converge ("Timestep too small" at the initial
timepoint on node iref), and with doubled wires the pre-check found the ring 0.199 % off the data rate,
outside its 0.1 %. The lane bench reads its ring table from 3 ns and its end codes from 1 ns, and the
new bias loops ring for about 8 ns, so its readings disagreed by 0.14 % between decks. The lane bench
must read the ring after the loops settle, and the lane deck's operating point must converge at
ff_cold, before a swing reference can return. The sections below record the reference as it was run.

The divider ring also misses the DAC span rule now that d includes iref at ±5 % and the span adds the
clocking modes' 0.53 %. At ss_cold d is 17.25 %, and the narrowest band spans 40.27 % against 41.28 %
needed (CI run of commit 4a86181). The swing reference brought d to 5.9 to 10.3 % and left 11.6 to 13.8 %
of spare.

## Swing target from two thresholds

The swing target first came from the ring_swing of commit 1fd6c4c. An amplifier holds an rvt and an slvt PMOS diode at equal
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

The figures of this section and the next were taken with the swing cell of commit 1fd6c4c. With ideal targets in place of ring_swing (behavioural sources at exactly vdd less 0.30 V and vdd less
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

## Swing cell with an NMOS threshold pair

ring_swing was redrawn in commit f0b3e12 to cut its share of the seeded spread (see the note on the
ring's frequency under threshold mismatch). An sram and an slvt NMOS at equal density
differ by about 0.21 V. The sram diode (Nreference_a) holds node a, and the slvt sink (Nsink, under
Nsink_top) takes its gate from a and has 4.1k in its source, so two 3.19k resistors from vdd carry about
50 uA and swing_low sits 0.30 V under vdd. A small loop (Nreference_b over 16.6k, a degenerated 4 to 1
PMOS mirror and a start-up device) keeps the diode at the sink's density.

| device | size | reason |
|---|---|---|
| Nreference_a | nmos_sram, 2000 fins | 25 nA a fin at 50 uA, 0.45 mV at one sigma |
| Nsink | nmos_slvt, 2000 fins | the diode's density, 0.45 mV at one sigma |
| Nsink_top | nmos_slvt, 4000 fins | keeps Nsink's drain still as swing_low follows vdd |
| Rsink | 4.1k | carries the 0.21 V difference at 50 uA |
| Rswing_top, Rswing_bottom | 3.19k each | 1.45 times the difference, 0.30 V |
| Nreference_b, Nreference_b_top | nmos_slvt, 500 and 1000 fins | the diode's density at 12.5 uA, stacked |
| Rdifference | 16.6k | the difference at 12.5 uA |
| Nsource_a, Nsource_a_low | pmos_slvt, 400 and 800 fins | 50 uA, stacked |
| Nsource_b, Nsource_b_low | pmos_slvt, 100 and 200 fins | the mirror's diode side, 12.5 uA |
| Rsource_a, Rsource_b | 2.4k, 9.6k | 0.12 V of degeneration, so the mirror ratio is a resistor ratio |
| Rstart, Nsense, Nstart | 200k, 4 fins slvt, 2 fins rvt | start-up, off once a passes about 0.2 V |
| Rtrim | 500k from vdd to tail | cancels the sinks' remaining drain effect on the swing |
| Cfollow | 4 pF from vdd to swing_low | swing_low follows vdd ripple against the sinks' drain capacitance |
| Cgate_p | 1 pF from vdd to gate_p | the mirror's gate follows vdd ripple |

The sizes were chosen with the cell alone at its DC operating point (a script outside the repository,
the corner's model file, temperature and passives). Each FinFET's one-sigma threshold offset was applied
alone and the swing's changes were added in root sum of squares. Supply slope is the swing's change
between vdd less and more 5 mV, and ripple is the swing's response to vdd at 10 and 100 MHz (AC).

| corner | swing, mV | slope, uV/mV | ripple at 10 / 100 MHz, mV/V | cell current, uA |
|---|---|---|---|---|
| tt | 299.95 | +2.6 | 12.7 / 13.4 | 111 |
| ss_hot | 301.63 | +14.5 | 13.3 / 11.7 | 98 |
| ss_cold | 300.80 | +0.3 | 10.2 / 10.6 | 96 |
| ff_cold | 299.83 | -0.8 | 13.7 / 16.2 | 131 |
| ff_cold, passives 15 % slow | 300.07 | -0.8 | 11.6 / 12.0 | 97 |

The swing's one-sigma spread is 0.91 mV (0.30 %) at tt, against 64.2 mV (21.4 %) for the cell of
commit 1fd6c4c, whose slope was -33 to +6 uV/mV and whose ripple was 4 to 33 mV/V at 10 MHz and 11 to
47 mV/V at 100 MHz. Four drafts came before it:

| draft | change | slope over the corners, uV/mV |
|---|---|---|
| 1 | one 1000-fin sink, sources and Nreference_b single | +31 to +57 |
| 2 | sink stacked under a 2000-fin device | +15 to +28 |
| 3 | sources and Nreference_b stacked, 4000-fin upper sink | +7 to +19 |
| 4 | Rtrim of 500k | -3.5 to +12.7 |

Draft 3 also passed 225 mV/V of ripple into the swing at 100 MHz, because the sinks' drain capacitance
sits under 6k, so Cfollow was added. Draft 4 had 1000 fins in the diode and the sink and gave 0.42 % at
one sigma in the cell, which left the seeded ring at 3.04 % at three sigma (see the note on the ring's
frequency under threshold mismatch), so both were doubled at the same current.

The ring bench through signoff sim on the clean clone with this cell (schematic, wire_scale 1) read the
following, with the figures of the cell of commit 1fd6c4c from the table above in parentheses.

| corner | DC, %/mV | 10 MHz, %/mV | 100 MHz, %/mV | stage swing, mV | CPU |
|---|---|---|---|---|---|
| tt | -0.0192 (-0.0199) | -0.0262 (-0.0241) | +0.0546 (+0.0513) | 290.1 to 297.4 | 407 and 442 s |
| ss_hot | -0.0170 (-0.0075) | -0.0173 (+0.0116) | +0.0639 (+0.0614) | 257.1 to 300.8 | 311 and 325 s |
| ss_cold | +0.0071 (+0.0089) | -0.0163 (+0.0158) | +0.1038 (+0.1037) | 250.1 to 290.4 | 340 and 378 s |

Every other ring row was met at the three corners, and at ss_cold the DC row was met too. At tt the 10 MHz and
100 MHz figures got worse, and at ss_cold the 10 MHz figure changed sign, although the cell's DC slope is
near zero. The likely cause is that its swing follows 10 MHz ripple with about 12 mV/V against 4 mV/V for
the old cell. A stronger Rtrim cannot fix this alone, because it would also move the DC figures by about
as much. The cause of the 10 MHz response was not found, and the ring bench at ff_cold is not recorded
here.
