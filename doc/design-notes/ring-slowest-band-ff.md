# Ring band range

After the latch clock bias was made stiffer, the samplers loaded the ring phases less, every band moved
up by about 4 %, and the slowest band at ff_cold started at 3.73 GHz, above the 3.6 GHz that the bands
must reach. With doubled wire loads the fastest band reached only 3.41 GHz at ss_hot and 3.82 GHz at
ss_cold, because the ring phases carried 5 fF of route each against about 15 fF of their own.

## Present range

The ring now drives only its four clock buffers beside it, so a phase carries a 1 fF route, and the 5 fF
route to the samplers starts at the buffers. Each ring node holds 4 fF of fixed capacitor and a 40-fin
gate capacitor, whose value does not follow cap_scale, so doubling the wires moves the fastest band by
10 %. The band capacitors are 0.5, 1 and 2 fF, about 3 % of frequency for each step of the band code,
and the DAC spans 29 to 41 % of a band, so the bands overlap by about a gigahertz.

| corner | slowest band at code 0 | fastest band at code 1023 | with every up unit | doubled wires: slowest, fastest |
|---|---|---|---|---|
| tt | 2.876 GHz | 5.039 GHz | 5.071 GHz | 2.706, 4.601 GHz |
| ss_hot | 2.770 | 5.003 | 5.034 | 2.590, 4.518 |
| ss_cold | 2.886 | 5.538 | 5.558 | 2.701, 5.004 |
| ff_cold | 3.034 | 4.895 | 4.923 | 2.880, 4.530 |

The figures are from the ring bench through signoff sim, with wire_scale 1 and 2, on the schematics.
Every corner covers 3.5 to 4.5 GHz with both wire loads.

With wire_scale 1 the bands bracket 4 GHz near mid code: the lane bench's ring table at tt put 4 GHz
at band 2, code 497. With doubled wires every band sits below 4 GHz at mid code at tt, because the
fastest code is held under the 6.0 GHz at which the back end was run, so the band search keeps band 0 and
the DAC ends near code 590 (band 0, code 587 in the lane bench at tt with wire_scale 2). From there it
still reaches 15 % up and 19 % down (band 0 runs from 3.24 to 4.60 GHz there), more than d plus the
count error either way.

## Reach under mismatch and drift

The 16-seed run at tt gives a spread of 2.53 % at three sigma and a mean shift of -0.04 % (see the note
on mismatch). A ring three sigma slow must still reach 4.0 GHz times (1 + 300 ppm + d), and one three
sigma fast must still come down to 4.0 GHz times (1 - 300 ppm - d), with each corner's own drift d:

| corner | d | fastest band needed | fastest band, less 2.53 % | slowest band needed | slowest band, plus 2.53 % |
|---|---|---|---|---|---|
| tt | 8.30 % | 4.33 GHz | 4.91 GHz | 3.67 GHz | 2.95 GHz |
| ss_hot | 11.75 % | 4.47 | 4.88 | 3.53 | 2.84 |
| ss_cold | 11.75 % | 4.47 | 5.40 | 3.53 | 2.96 |
| ff_cold | 9.46 % | 4.38 | 4.77 | 3.62 | 3.11 |

The fastest code at ss_cold, 5.56 GHz, raised by the 2.53 % spread and 5 % is 5.98 GHz, under the 6.0
GHz at which the divider and demultiplexers were run.
