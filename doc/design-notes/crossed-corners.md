# Crossed corners

The four locked corners pair slow transistors with a low supply and slow passives, and fast transistors
with a high supply, fast passives and −40 °C. The specification's ranges allow other pairings, so each
block's shortest bench was run once at five crossings, outside CI, with `make crossed-corners`:

| crossing | transistors | supply | temperature | res_scale, cap_scale |
|---|---|---|---|---|
| slow_cold_high | ss | 0.735 V | −40 °C | 1.15 |
| fast_hot_low | ff | 0.665 V | 125 °C | 0.85 |
| slow_fast_passives_hot | ss | 0.665 V | 125 °C | 0.85 |
| slow_fast_passives_cold | ss | 0.665 V | −40 °C | 0.85 |
| fast_slow_passives_cold | ff | 0.735 V | −40 °C | 1.15 |

Each run is `signoff sim` of one bench at the locked corner named first in the Makefile, with the
crossing's values given by `--at`, on the schematics. Logs are in `build/crossed/BENCH__CROSSING.log`.

## What failed and what was done

| bench | crossing | what failed | action |
|---|---|---|---|
| ring | fast_slow_passives_cold | fastest band 4.33 GHz against 4.4 GHz | node capacitor 4 to 3.3 fF, band capacitors 1.2 times larger; now 4.587 GHz; row ring_high_slow_passives |
| backend | slow_fast_passives_hot | 8 of 96 demultiplexed bits wrong at 6.171 GHz, the ring's fastest code there plus 3 % | demultiplexer load windows stretched and buffered; now 0 wrong; row backend_top_clock_fast_passives |
| sampler | slow_fast_passives_hot | 2 decisions lost in the race sweep at 600 mVppd | a hold skew of 0.2 vdd cleared it but tripled the threshold's hysteresis, so the latch keeps 0.142 vdd; listed as unmet, row latch_race_fast_passives |
| sampler | fast_hot_low | latch swing 265.7 mV against 270 mV | the latch replica copies a latch in hold; now 271.4 mV; row latch_swing_fast_hot_low |
| backend | fast_slow_passives_cold | the 4 GHz run stopped with a time step too small | maximum step 1 ps instead of 2.5 ps in every backend run |

The ring's node capacitors are described in the note on the ring's band range, the demultiplexers in the
note on their load window, and the latch in the notes on the latch race and the latch's hot swing.

## Results after the repairs

The ring tables below were run with the swing reference from ring_swing, which was taken out of the
design again (see the note on the ring's supply pushing, section "Status"). The ring in use is the one of
commit e7dbb40, whose crossings were last recorded before this note's ring tables were replaced.

Ring bench, in a clean clone of commit dd0bc1c with the swing target from ring_swing and the stronger
proportional units of the replica, run with `make -k -j 1 crossed-corners CROSSED_BENCHES=ring`. The
band table and drift points are read from 4 ns. A run of commit 1fd6c4c, before the units changed, gave
the same figures except a fastest code 0.004 to 0.011 GHz lower, a largest swing up to 5.2 mV lower and
308 to 334 CPU s a point.

| crossing | slowest band | fastest band | fastest code | smallest overlap | DAC span spare | DAC LSB | drift |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 2.6221 GHz | 5.0612 GHz | 5.1088 GHz | 1148.3 MHz | 10.900 % | 0.0460 % | 9.535 % |
| fast_hot_low | 3.4129 | 5.6658 | 5.7125 | 998.4 | 11.823 | 0.0314 | 4.431 |
| slow_fast_passives_hot | 3.3169 | 5.6646 | 5.7049 | 1063.4 | 8.905 | 0.0343 | 6.653 |
| slow_fast_passives_cold | 3.4475 | 6.1135 | 6.1452 | 1221.5 | 9.542 | 0.0376 | 7.665 |
| fast_slow_passives_cold | 2.5737 | 4.9180 | 5.0028 | 1102.0 | 12.142 | 0.0449 | 8.826 |

Rows ring_low, ring_high, ring_overlap, ring_dac_span and ring_dac_lsb are met at every crossing, and
ring_high_slow_passives is met at fast_slow_passives_cold with 4.918 GHz. The supply and activity figures
are at band 4 and code 512. Pushing is in %/mV, with the sign of the frequency change, and the swing is
the smallest and largest stage swing over the band table.

| crossing | pushing, DC | 10 MHz | 100 MHz | carry kick | swing | activity shift | CPU |
|---|---|---|---|---|---|---|---|
| slow_cold_high | -0.0207 | -0.0228 | +0.0503 | -6.088 ps | 294.5 to 305.4 mV | 0.0771 % | 446 s |
| fast_hot_low | -0.0086 | -0.0154 | +0.0385 | -3.653 | 301.3 to 320.6 | 0.0096 | 426 |
| slow_fast_passives_hot | +0.0045 | +0.0103 | +0.0247 | -2.670 | 287.9 to 292.0 | 0.0080 | 393 |
| slow_fast_passives_cold | -0.0077 | -0.0162 | +0.0579 | -1.614 | 256.7 to 293.4 | 0.0188 | 333 |
| fast_slow_passives_cold | -0.0258 | -0.0230 | +0.0429 | -8.575 | 300.2 to 314.2 | 0.0637 | 349 |

The pushing rows miss as at the locked corners (see the note on the ring's supply pushing). The DC row
is missed at slow_cold_high and fast_slow_passives_cold, the 10 MHz row at every crossing, and the
100 MHz row at every crossing except slow_fast_passives_hot.

Row ring_activity (at most 0.05 %) is now missed at slow_cold_high with 0.0771 % and at
fast_slow_passives_cold with 0.0637 %. It was met at every crossing before the swing cell. The activity
deck still reads its three segments from 3.0 to 6.4 ns, while the new bias loops settle for about 8 ns,
so the settling counts as a shift. To check this, the bench's activity deck was run at both crossings
with its segments moved (a script outside the repository that sets the bench's ACTIVITY_START and
ACTIVITY, commit 1fd6c4c, schematic, one ngspice run each).

| crossing | segments | first DC | middle | last DC | shift read |
|---|---|---|---|---|---|
| slow_cold_high | DC, DC, DC from 3 ns | 3.57899 GHz | 3.57425 GHz | 3.57424 GHz | -0.0662 % |
| slow_cold_high | DC, 1010, DC from 10 ns | 3.57545 | 3.57503 | 3.57558 | -0.0136 % |
| fast_slow_passives_cold | DC, DC, DC from 3 ns | 3.48128 | 3.47994 | 3.48173 | -0.0449 % |
| fast_slow_passives_cold | DC, 1010, DC from 10 ns | 3.48117 | 3.48099 | 3.48171 | -0.0128 % |

With DC data in every segment the deck reads most of the miss, and from 10 ns the data moves the ring
by 0.014 % at most, so the ring itself meets the row. The bench's activity deck now starts its segments
at 10 ns, as the pushing decks do (commit f0b3e12). With that start and the swing cell of commit
1fd6c4c, the ring bench read 0.0136 % at slow_cold_high and met the row (signoff sim on a clean clone of
commit dd0bc1c with only that start changed, schematic, 406 and 426 CPU s for its two points).

Where a crossing leaves the passives at the corner's own, signoff also runs the point of row
ring_high_slow_passives. At fast_hot_low that is a point of its own (ff transistors, 0.665 V, 125 °C,
passives 15 % slow), where the fastest band reaches 4.8139 GHz and the row is met. At slow_cold_high the
ss_cold corner already has slow passives, so the same point runs twice. The CPU column gives the
crossing's own point.

A crossing with a missed row ends `signoff sim` with an error, which stops make and leaves the log as
`build/crossed/BENCH__CROSSING.log.part`. Give make `-k`, or name the remaining logs as targets, to run
the other crossings.

Backend bench (0 word errors at 4 GHz and at the top clock, every slack at least 20 ps):

| crossing | ring's fastest code | top clock | phase detector hold | retiming setup, hold |
|---|---|---|---|---|
| slow_cold_high | 5.190 GHz | 6.000 GHz | 45.4 ps | 46.6, 45.4 ps |
| fast_hot_low | 5.463 | 6.000 | 29.1 | 52.0, 29.1 |
| slow_fast_passives_hot | 5.991 | 6.171 | 50.9 | 58.5, 28.3 |
| slow_fast_passives_cold | 6.389 | 6.581 | 48.9 | 47.6, 48.6 |
| fast_slow_passives_cold | 4.614 | 6.000 | 31.2 | 41.9, 31.2 |

The slow_cold_high, fast_hot_low and slow_fast_passives_cold runs came before the demultiplexers' repair
and the 1 ps step. The other two ran with both.

Model bench (acquisition at most 40 µs and margin at least 0.1 UI, with both wire loads):

| crossing | acquisition | margin | margin, doubled wires | tracked eye height |
|---|---|---|---|---|
| slow_cold_high | 20.96 µs | 0.748 UI | 0.740 UI | 250.9 mV |
| fast_hot_low | 20.86 | 0.704 | 0.704 | 129.1 |
| slow_fast_passives_hot | 20.38 | 0.624 | 0.628 | 92.8 |
| slow_fast_passives_cold | 20.33 | 0.684 | 0.680 | 148.9 |
| fast_slow_passives_cold | 21.10 | 0.704 | 0.716 | 236.7 |

Trim bench (the step is read at both temperature ends at the crossing's process, supply and passives, so
the two ss crossings with fast passives give the same figures):

| crossing | largest step | smallest step | range | step hot over cold |
|---|---|---|---|---|
| slow_cold_high | 1.452 mV | 1.416 mV | 84.9 mV | 1.025 |
| fast_hot_low | 1.294 | 1.254 | 77.1 | 1.032 |
| slow_fast_passives_hot | 1.752 | 1.587 | 86.9 | 0.906 |
| slow_fast_passives_cold | 1.752 | 1.587 | 86.9 | 0.906 |
| fast_slow_passives_cold | 1.110 | 1.011 | 65.3 | 1.099 |

Sampler bench (setup plus hold, race sweeps at 600 mVppd, latch swing 270 to 330 mV):

| crossing | decisions lost at 600 mVppd | setup plus hold | latch swing | clock to q | CPU |
|---|---|---|---|---|---|
| slow_cold_high | 0 | 0 ps | 311.6 mV | 34.1 ps | 159 s |
| fast_hot_low | 0 | 1 ps | 271.4 mV | 15.9 ps | 108 s |
| slow_fast_passives_hot | 2 | | | | |
| slow_fast_passives_cold | 0 | 1 ps | 272.5 mV | 24.1 ps | 126 s |
| fast_slow_passives_cold | 0 | 0 ps | 313.9 mV | 34.4 ps | 154 s |

These runs are of the latch as built, with the 0.142 vdd hold skew. On slow_fast_passives_hot the bench
stops on the race and prints nothing else.

## Not run

The offset bench and the whole lane were not run at the crossings. The offset bench's figures follow from
the trim step and the sampler, and the lane's from the blocks above and the model.
