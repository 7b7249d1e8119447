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

Ring bench (rows ring_low, ring_high, ring_overlap, ring_activity, ring_dac_span and ring_dac_lsb all met
at every crossing):

| crossing | slowest band | fastest band | fastest code | drift | DAC span spare |
|---|---|---|---|---|---|
| slow_cold_high | 2.645 GHz | 5.178 GHz | 5.212 GHz | 11.79 % | |
| fast_hot_low | 3.326 | 5.452 | 5.493 | 9.72 % | 1.90 % |
| slow_fast_passives_hot | 3.480 | 5.983 | 6.016 | 6.24 % | 11.06 % |
| slow_fast_passives_cold | 3.562 | 6.378 | 6.404 | 6.28 % | 14.21 % |
| fast_slow_passives_cold | 2.408 | 4.587 | 4.635 | 9.46 % | 11.47 % |

The slow_cold_high run came before the bench printed the DAC span's spare. Its span was 36.2 % against
29.9 % needed.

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
