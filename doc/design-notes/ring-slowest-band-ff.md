# Ring band range

After the latch clock bias was made stiffer, the samplers loaded the ring phases less, every band moved
up by about 4 %, and the slowest band at ff_cold started at 3.73 GHz, above the 3.6 GHz that the bands
must reach. With doubled wire loads the fastest band reached only 3.41 GHz at ss_hot and 3.82 GHz at
ss_cold, because the ring phases carried 5 fF of route each against about 15 fF of their own.

## Present range

The ring now drives only its four clock buffers beside it, so a phase carries a 1 fF route, and the 5 fF
route to the samplers starts at the buffers. Each ring node holds 3.3 fF of fixed capacitor and a 40-fin
gate capacitor, whose value does not follow cap_scale, so doubling the wires moves the fastest band by
about 10 %. The band capacitors are 0.6, 1.2 and 2.4 fF, about 4 % of frequency for each step of the band
code, and the DAC spans 29 to 40 % of a band, so the bands overlap by about a gigahertz.

| corner | slowest band at code 0 | fastest band at code 1023 | with every up unit | doubled wires: slowest, fastest |
|---|---|---|---|---|
| tt | 2.882 GHz | 5.321 GHz | 5.358 GHz | 2.711, 4.828 GHz |
| ss_hot | 2.780 | 5.307 | 5.339 | 2.598, 4.758 |
| ss_cold | 2.895 | 5.887 | 5.908 | 2.710, 5.279 |
| ff_cold | 3.037 | 5.131 | 5.166 | 2.882, 4.725 |

The figures are from the ring bench through signoff sim, with wire_scale 1 and 2, on the schematics.
Every corner covers 3.5 to 4.5 GHz with both wire loads.

The node capacitor was 4 fF and the band capacitors 0.5, 1 and 2 fF until the crossed corners were run.
With slow resistors and capacitors (res_scale and cap_scale 1.15) on ff_cold transistors, the fastest
band then reached only 4.33 GHz against 4.4 GHz, because the fixed capacitor and the resistive loads
both follow the passives while the gate capacitor does not. With 3.3 fF it reaches 4.587 GHz there, and
the larger band steps keep the slowest band low enough at every corner. That case is kept as a row of
the project (ring_high_slow_passives).

## Reach under mismatch and drift

The 16-seed run at tt gives a spread of 2.53 % at three sigma and a mean shift of -0.04 % (see the note
on mismatch). A ring three sigma slow must still reach 4.0 GHz times (1 + 300 ppm + d), and one three
sigma fast must still come down to 4.0 GHz times (1 - 300 ppm - d), with each corner's own drift d:

| corner | d | fastest band needed | fastest band, less 2.53 % | slowest band needed | slowest band, plus 2.53 % |
|---|---|---|---|---|---|
| tt | 8.32 % | 4.33 GHz | 5.19 GHz | 3.67 GHz | 2.95 GHz |
| ss_hot | 11.79 % | 4.48 | 5.17 | 3.53 | 2.85 |
| ss_cold | 11.89 % | 4.48 | 5.74 | 3.52 | 2.97 |
| ff_cold | 9.49 % | 4.38 | 5.00 | 3.62 | 3.11 |

The fastest code at ss_cold, 5.908 GHz, raised by the 2.53 % spread and 5 % is 6.36 GHz, so the logic's
clk_1g domain must be timed at 1.59 GHz (629 ps). The back end is run at its own corner's fastest code
plus 3 % (see the note on the divider's top clock).
