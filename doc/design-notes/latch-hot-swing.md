# Latch swing short at ss_hot

The latch's replica loop holds I·R at 3/7 of vdd, 0.30 V at 0.70 V and 0.285 V at 0.665 V. At ss_hot
the master held only 219 mV (sampler bench, ss_hot, schematic), and the loop sat at its rail: the tail,
20 lvt fins at 20 uA a fin with 0.15 V of drain, needed a gate above vdd.

## Causes and fixes

Four things took swing away, and each was fixed in turn. The figures in the table are the master's held
swing 0.4 of a cycle after the rising clock crossing, as the sampler bench reads it, from the bench's deck
with a steady -50 mV input, run outside CI on the schematics.

| step | change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| before | | 266 mV | 219 mV | 285 mV | 293 mV |
| 1 | latch tail 40 fins, replica tail 8 fins, so 10 uA a fin | 299 | 259 | 312 | 317 |
| 2 | replica stack 14 fins, loop driver at the mirror's density | 287 | 247 | 289 | 308 |
| 3 | trim DAC that leaves the outputs unloaded at code 0 | 298 | 261 | 295 | 319 |
| 4 | copy of the track path's leakage in the replica | 306 | 277 | 299 | 321 |

Step 1 halved the tail's current density, which brought vb_latch down from the rail to 0.41 to 0.47 V.
The loop then showed two errors of its own. The replica's drain sat 30 mV below the latch tail's mean
drain, so the latch carried 6 % more than five times the replica, and the loop's five-transistor
amplifier drove a PMOS in triode near the rail, so its output sat 0.2 V from its mirror's diode and its
offset reached 29 mV at ss_hot. Step 2 fixed both: the replica stack copies the tail's mean drain within
12 mV, and the driver is a 4-fin lvt PMOS into a 1-fin lvt diode, whose gate sits at the mirror's level at
every corner. The replica now holds its load drop within 1 mV of the reference.

The old trim DAC put 127 units into the master's outputs at every code, about 95 uA a side at ss_hot,
which lowered the master's low output into its cross pair's headroom. Its replacement (see the note on the
trim's temperature coefficient) sends only the trimmed units, and only while the master tracks.

At 125 C a latch in hold still passes part of its tail through its track switch and data pair, whose gate
is 0.1 V below the hold gate's at a quarter cycle and closer later in the hold. The replica now draws a
copy of that path from its tail node: a 24-fin slvt device at the data common mode over a 32-fin lvt
device whose gate sits at 0.557 vdd, the track gate of a latch in hold. It takes 12 % of the replica tail
at ss_hot, 4 % at tt and under 2 % at -40 C, and the loop raises the tail to match.

## Result

The sampler bench (signoff sim, schematic, trim code 0) reads 305 mV at tt, 278 mV at ss_hot, 298 mV at
ss_cold and 318 mV at ff_cold, with vb_latch at 0.415, 0.442, 0.429 and 0.403 V and the loop's amplifier
output at 0.31 to 0.39 V, far from either rail. Against the 3/7 vdd that the loop holds, that is +2 %,
-2.5 %, +4.6 % and +1 %. Against a fixed 0.30 V it is +2 %, -7.4 %, -0.6 % and +6 %, because the target
follows the supply by 5 % either way to keep the stack out of triode at 0.665 V. The rest of the spread
is the hold-phase leakage at 125 C that the copy does not fully cover.

## Fast transistors at 125 C and 0.665 V

On ff transistors at 125 C and 0.665 V, with the ff corner's resistors 15 % low, the master held only
265.7 mV against the 285 mV that the loop holds. Current probes in the bench's positive offset-ramp deck
at that crossing, run outside CI on the schematics, split the 7 % shortfall three ways. The latch tail
carried 2.4 % less than five times the replica tail, since its drain sat 16 mV below the replica's. The
cross pair was not fully switched, which cost about 3 %. The target itself is 1 % above the replica's
drop. The copy of the track path matched the latch's own leakage at 0.4 of a cycle within 1 %.

The 0.2 vdd hold skew (see the note on the master and slave latch opening together) lowers the track
gate in hold and cuts that leakage, but it raises the tail's drain in hold at every corner, so the cold
swings rose with it. Each step was read from the same deck, outside CI:

| step | change | ff, 125 C, 0.665 V | ss, -40 C, 0.735 V | ss_hot |
|---|---|---|---|---|
| before | | 265.7 mV | 324.4 mV | 277.5 mV |
| 1 | hold skew 0.2 vdd | 271.6 | 327.2 | 283.5 |
| 2 | and the leak copy 1.5 times | 276.9 | 328.9 | 289.2 |
| 3 | and stack copy 16 fins, leak copy 1.75 times | 273.8 | 325.4 | 285.0 |
| 4 | and leak copy twice | 275.8 | 325.9 | |
| 5 | replica copies a latch in hold, leak copy twice | 277.7 | 314.3 | 289.6 |

Steps 2 to 4 traded the hot end against the cold end at 0.735 V, where the limit is 330 mV. Probes at
ss, -40 C and 0.735 V showed why. In hold the latch's tail drain rises to 0.26 V, 50 mV above the
replica's, because the hold gate sits at 0.87 vdd plus the clock. The latch then carries 4 % more than
five times the replica, and a replica that copies the tail's mean drain can't see it. Because the
bench reads the swing while the latch holds, the replica now copies a latch in hold. The load drives a
copy of one side of the cross pair (11 fins slvt, a fifth of 56) whose gate is at vdd, like the on
side's gate, over a copy of the hold switch (8 fins lvt, a fifth of 40) whose gate is at vdd, the level
of the hold gate through the hold phase, over the replica tail. The copy of the track path, now twice
the size it was (48 fins slvt over 64 fins lvt), still draws from the tail node and stands for the other
hold losses at 125 C as well.

With the replica in hold, the sampler bench through signoff sim reads:

| point | held swing | target, 3/7 vdd | vb_latch | CPU |
|---|---|---|---|---|
| ff_cold transistors, 125 C, 0.665 V | 277.7 mV | 285 mV | 0.409 V | 188 s |
| ss_hot | 289.6 mV | 285 mV | 0.453 V | 182 s |
| ss_cold | 285.3 mV | 285 mV | 0.421 V | 178 s |
| tt | 298.7 mV | 300 mV | 0.409 V | 193 s |
| ff_cold | 310.5 mV | 315 mV | 0.399 V | 232 s |

Note that the loop's output moves by a few millivolts with this change, and the clock buffers take
vb_latch too. Against the values above the change it is 6 mV lower at tt, 11 mV higher at ss_hot, 8 mV
lower at ss_cold and 4 mV lower at ff_cold. The clock buffer and ring benches were not run with it.

## Fast resistors at ss_hot

Once the race at ss_hot with resistors and capacitors 15 % low was cleared, the bench could read the
swing at that crossing, and it is short: 259.4 mV against 270 mV (sampler bench through signoff sim,
schematic, also with doubled wire loads). The bench's decks before any change in this note read 248.5
mV there. Probes show the cause. The tail currents are 35 % above those at the ss_hot corner, and at
vb_latch = 0.525 V the latch tail, whose drain sits at 0.14 V, is in triode. Its drain is 30 mV below
the replica's, so it carries 11 % less than five times the replica, and the loop can't raise it, since
the replica's tail responds to vb_latch much more strongly than the latch's. The tail's fins set
vb_latch's current density, which the clock buffers share, so they were left as they are. Further
attempts, read from the positive offset-ramp deck outside CI (the limit at ss, -40 C and 0.735 V is
330 mV):

| attempt | ss_hot, fast passives | ss, -40 C, 0.735 V | clock to q, ss_hot fast passives |
|---|---|---|---|
| replica stack over a switch copy (16 fins lvt, gate at 0.7 vdd) | 263.6 mV | 384.9 mV | 17.3 ps |
| replica stack over a switch copy (10 fins lvt, gate at vdd) | 262.9 | 356.1 | 17.5 |
| replica in hold, cross copy 10 fins, switch copy 7 fins | 261.3 | 317.6 | 17.8 |
| replica in hold, leak copy 2.5 times | 260.0 | 314.5 | 18.0 |
| replica in hold, clock switches 56 fins | 268.4 | 315.3 | 21.7 |
| replica in hold, clock switches 56 fins, leak copy 2.5 times | 270.5 | | 21.3 |
| replica in hold, clock switches 64 fins | 267.3 | | 23.4 |

Only the larger clock switches raise the latch's tail drain, and they reach 270 mV with no margin, add
3 ps of clock to q at every corner, and load the clock buffers with 40 % more switch gate, so they were
not adopted. The swing at this crossing is still missed, and its best figure is 259.4 mV in the latch as
built.

The hold skew later went back from 0.2 to 0.142 vdd, with this replica kept (see the note on the latch
race). The held swing is then 295.3, 283.3, 281.8 and 308.1 mV at tt, ss_hot, ss_cold and ff_cold, and
271.4 mV on ff transistors at 125 C and 0.665 V (sampler bench, signoff sim, schematic). On ss_hot
transistors with fast passives the bench stops on the race before it reads the swing.

With the sampler clocked through a clock buffer as in the lane (see the note on the sampler bench's
clock) the bench goes on past a lost race, so it reads the swing at this crossing again: 252.9 mV
(signoff sim, commit 321a375, schematic), against 287.9 mV at ss_hot and 277.4 mV on ff transistors at
125 C and 0.665 V. Current probes in the bench's positive offset-ramp deck there (outside CI) find the
cause found above: 0.4 of a cycle into the hold the latch tail sits at 139 mV of drain against the
replica's 169 mV and carries 463 uA against five times the replica's 520 uA, and the hold gate is at
615 mV while the replica's copy of the hold switch has its gate at vdd, 665 mV. Further
attempts raised the tail's drain, through the centre of the clock-gate divider, which lifts both switch
gates, or through wider clock switches, read from the positive offset-ramp deck outside CI:

| attempt | ss_hot, fast passives |
|---|---|
| as built, centre 10/13 vdd | 252.9 mV |
| centre 0.80 vdd | 255.1 mV |
| centre 0.83 vdd | 255.4 mV |
| hold switch 56 fins, centre 10/13 vdd | 273.2 mV |
| both switches 56 fins | 270.0 mV |

The centre moves the swing by about 2 mV, because the track gate rises with the hold gate and the
track path's loss at 125 C grows with it. A wider hold switch raises the tail's drain in hold alone and
reaches 273.2 mV, but the offset bench then found no operating point at tt and -40 C (see the note on
the latch race), so it was not adopted. The swing at this crossing stays short.

