# The lane through the 17 dB channel

The lane bench runs the seeded transistor lane behind either channel deck. You choose the channel with
`--channel` (channel14 when it is not given, channel17 for the 17 dB board), and bench `lane17` is the
same script with `--channel channel17`:

```
signoff sim signoff/revolvingphase.toml lane17 --corner tt --out build/lane17 -j 1
```

Every step that sees the line takes the chosen channel. The whole-lane deck places it between the bench
transmitter and the lane, and the model's front end (its `.ac`, `.noise` and DC sweep, which the model
bench's functions run) is measured through it, so the logic acquires and trims on a model of that channel
before the transistors run. The reduced decks of the ring table, the sampler searches, the static codes and
the pre-check drive the lane's inputs through 50 ohm without a channel, but they carry the channel's
peaking code. Any other name, a missing deck, or a deck that does not define its subcircuit fails the
point before the first simulation. The log names the channel and the peaking code on its first line, and
the model parameter set that the logic trains on names the channel.

## Peaking code

The CTLE's peaking code (pins peak1 and peak0) is a setting for the channel, not a change of circuit. The
lane bench holds one code for each channel: code 2 for channel14, as before, and code 3, the strongest, for
channel17. The code was chosen on the model. A one-off script, not kept in the repository, called the
model bench's front-end functions (`measure_front_end` and `measure_compression`, the `.ac`, `.noise` and
DC sweep of both stages) through channel17 at tt at each code, on the schematic cells of commit 51454db.
It computed the model's eyes with those front ends and the ring, sampler and offsets of the tt parameter
set in `tests/cases/`. Each code took about 26 s of CPU.

| peaking code | transfer at DC | transfer at 8 GHz | pulse peak | untracked eye | tracked eye at an estimated 1e-12 |
|---|---|---|---|---|---|
| 0 | −13.54 dB | −20.83 dB | 90.5 mV | 85.5 mV, 0.620 UI | 66.9 mV, 0.496 UI |
| 1 | −13.56 dB | −18.98 dB | 107.6 mV | 149.3 mV, 0.784 UI | 131.8 mV, 0.656 UI |
| 2 | −13.58 dB | −17.56 dB | 124.7 mV | 193.9 mV, 0.856 UI | 176.0 mV, 0.728 UI |
| 3 | −13.60 dB | −16.45 dB | 141.2 mV | 214.7 mV, 0.868 UI | 193.5 mV, 0.736 UI |

The transfer is from the transmitter's open differential to the sampler inputs. The untracked eye is the
model's noiseless eye over one PRBS7 period at +300 ppm, and the tracked eye is the worst of +300 and
−300 ppm with the front end's noise and 0.5 ps rms of random jitter as tails. Code 3 gives the largest eye
in height and width, so channel17 runs at code 3. The same sweep through channel14 reproduced the model
bench's tt eye at code 2 (224.0 mV, 0.896 UI) and put code 3 slightly ahead there too (233.3 mV, 0.888 UI).
The 14 dB lane keeps code 2, so its figures stay those of the CI runs.

## Results

The lane through channel17 made no errors at tt. The figures below are from bench `lane17` and, for
comparison, bench `lane`, each at tt on the schematics with seed 1 of mismatch. The lane17 point ran on
commit c1ddc06. The lane point, and a first lane17 point with the same figures, ran on the same benches
just before that commit, which changed only a deck comment and a line break.

| figure | lane17, tt | lane, tt |
|---|---|---|
| errors in PRBS bits compared | 0 in 138 | 0 in 141 |
| eye at the sampler inputs | 207.2 mV, 0.824 UI | 220.2 mV, 0.836 UI |
| model against lane, height and width | 3.63 %, 5.34 % | 1.72 %, 7.18 % |
| ring pre-check at the logic's codes | +0.023 % | +0.023 % |
| energy | 0.865 pJ/bit | 0.864 pJ/bit |
| logic's codes | band 3, DAC 464 | band 3, DAC 464 |
| CPU | 797 s | 920 s |

The lane figures equal those of the CI run of commit 51454db at tt line for line, except that the log now
names the channel. The logic found the same band, DAC code and trims through both channels, because the
ring does not see the channel and the trims are searched on an idle line. The samplers decide 13.3 ps
before their clock crossings behind channel17 and 13.5 ps behind channel14. Through channel17 the model
puts the data crossings 48.3 ps after the bit boundaries (58.8 ps through channel14, modulo one UI), and
the edge samplers sit +4.3 ps from the data crossings on average over the PRBS period (−1.8 to +10.7 ps).
The energy a bit moves by under 0.1 %.

## CPU time

| step | lane17 at tt, alone | lane17 at tt, beside lane |
|---|---|---|
| ring table and sampler searches | 133 s | 156 s |
| model blocks through channel17 | 44 s | 38 s |
| ring at static codes | 138 s | 161 s |
| logic on the model | 3 s | 3 s |
| pre-check | 57 s | 54 s |
| whole lane | 422 s | 497 s |
| all | 797 s | 910 s |

Both runs shared the machine with other simulations. The first ran at the same time as the lane point
(920 s), and went 10 s over the 900 s target. The second ran with no other lane point of this change and
kept within it. The two benches differ only in the channel and the peaking code, so their costs move
together with the machine's load (the lane took 939 s at tt in the CI run of 51454db).

## Attempts

The first lane17 run, at code 3, met both rows (0 errors, 138 bits), so no other code or change was run
through the transistor lane. The second run, on the committed benches, gave the same figures.
