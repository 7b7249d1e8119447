# Ring bench cost

A ring point cost 390 to 440 CPU seconds in the first sign-off, against the 200 s of the CI budget: a
12 ns warm start and three runs of 8 or 10 segments with the eight full samplers and eight converters
straight on the phases.

The bench now makes seven runs, two at a time: the band table at codes 0 and 1023 with the buffers'
clock load (the 16 latches and 8 converters, with static data), the data-activity run at code 512 with the
front end, and the four drift points. The latches stand for the samplers because the trim DACs and the
samplers' own converters load no clock, and the data-activity run needs no proportional segments, which
ride on the code-1023 run. No warm start is needed, because the bias loops start from the operating point
and settle in 2 ns.

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CPU seconds, wire_scale 1 | 177 | 128 | 135 | 149 |
| CPU seconds, wire_scale 2 | 175 | 162 | 173 | 165 |

The figures are the bench's own cpu_s, from the ring bench through signoff sim on a machine shared with
other runs, so they move by about 20 % with its load.
