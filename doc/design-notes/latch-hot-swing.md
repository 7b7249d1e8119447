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
