# Supply ripple on the trained lane

The logic bench runs the trained lane on the model with 10 mV peak to peak of sine ripple on vdd, at 1, 10
and 100 MHz, on the tt and ss_hot parameter sets (cases `supply_ripple_1mhz_tt` to
`supply_ripple_100mhz_ss_hot`). The ring follows the ripple at the set's own supply pushing at that
frequency, as the model bench measured it, and the rest of the lane is as in every other case.

## The case

Each case trains from band 0 at +300 ppm and waits for TRACK. The ripple is then switched on, and after
250 ns the case records the clean sampling positions of the four data samplers. The record runs for the
longer of 10^5 data decisions and three ripple periods, which is 10^5 decisions (6.25 µs) at every
frequency of the case. The tracked margin is the model's tracked eye at 1e-12 over the recorded positions
(0.5 ps rms random jitter and the set's noise as Gaussian tails), less the sampler's aperture, which is
how the model bench gives `margin_ui`. The integral path runs throughout, so the DAC code moves with the
ripple where the loop can follow it.

A case passes when all of these hold:

| check | limit |
|---|---|
| state at the end of the record | TRACK |
| PRBS errors counted by the logic since lock | 0 |
| data decisions recorded | at least 10^5 |
| tracked margin | at least 0.3 UI |

A set without a pushing table fails the case, because a ring that did not follow the supply would pass
it without being tested. Before the sets carry the ring's own figure you can run the cases with one flat
pushing at every frequency:

```
python3 tb/run.py --cases supply_ripple_1mhz_tt,supply_ripple_10mhz_tt,supply_ripple_100mhz_tt,supply_ripple_1mhz_ss_hot,supply_ripple_10mhz_ss_hot,supply_ripple_100mhz_ss_hot --supply-pushing 0.11 --build build/ripple
```

## Results

Both runs used that command on commit 0abafcd (RTL in Icarus around the model, sets of tests/cases with
the pushing replaced), with 0.11 %/mV, the ring's pushing in the ring bench's drift points today, and
with 0.03 %/mV, the plan's bound at 100 MHz applied at every frequency. Each run of six cases took 37 and
31 CPU seconds.

| set | ripple | 0.11 %/mV: margin | errors | DAC codes | 0.03 %/mV: margin | errors | DAC codes |
|---|---|---|---|---|---|---|---|
| tt | 1 MHz | −0.016 UI | 2193 | 476 to 489 | 0.696 UI | 0 | 476 to 485 |
| tt | 10 MHz | −0.016 UI | 1802 | 480 to 481 | 0.660 UI | 0 | 480 to 481 |
| tt | 100 MHz | 0.388 UI | 0 | 480 to 481 | 0.668 UI | 0 | 480 to 481 |
| ss_hot | 1 MHz | −0.016 UI | 2274 | 524 to 538 | 0.720 UI | 0 | 527 to 535 |
| ss_hot | 10 MHz | −0.016 UI | 2074 | 528 to 530 | 0.416 UI | 0 | 530 to 532 |
| ss_hot | 100 MHz | 0.392 UI | 0 | 530 to 531 | 0.676 UI | 0 | 530 to 531 |

With today's ring the lane slips at 1 and 10 MHz on both sets. 5 mV of ripple amplitude moves the ring by
0.55 %, against a proportional reach of 0.13 to 0.2 % on PRBS. At 1 MHz the integral path follows over
13 to 14 codes but not fast enough, and at 10 MHz the unfollowed part swings the phase by about 1.4 UI. At
100 MHz the same swing is about 0.14 UI, and the eye keeps 0.39 UI. At 0.03 %/mV every case passes, and
the narrowest margin is 0.416 UI at 10 MHz on ss_hot, where the loop holds a dither of 24 ps peak to peak.

The committed sets carry no pushing table yet, so the six cases miss and stand in signoff/pending as "logic cases (...)". The sets that `make model-cases` wrote at commit f0b3e12, with a swing reference that was taken out again, carried the pushing that the model bench measured
on the ring with its swing target from an sram and an slvt NMOS, and every case passed on them (logic
bench on a clean clone of commit f0b3e12 with those sets, 33 CPU seconds for the six cases):

| set | ripple | pushing | margin | errors | DAC codes |
|---|---|---|---|---|---|
| tt | 1 MHz | −0.0149 %/mV | 0.584 UI | 0 | 478 to 484 |
| tt | 10 MHz | −0.0154 %/mV | 0.576 UI | 0 | 480 to 482 |
| tt | 100 MHz | −0.0439 %/mV | 0.460 UI | 0 | 480 to 482 |
| ss_hot | 1 MHz | −0.0137 %/mV | 0.532 UI | 0 | 468 to 473 |
| ss_hot | 10 MHz | −0.0137 %/mV | 0.500 UI | 0 | 469 to 472 |
| ss_hot | 100 MHz | −0.0375 %/mV | 0.396 UI | 0 | 469 to 472 |

The narrowest margin is at 100 MHz, where the ring bench reads the pushing over the plan's 0.03 %/mV. A
name listed under "logic cases (...)" in signoff/pending is printed as a listed miss and left out of the
failure count. A listed case that passes is reported, and a name that the bench does not know stops the bench.

## Fault met on the way

The first record waited for exactly 10^5 UI of simulated time, and the tt case at 100 MHz recorded
99,968 decisions, because the model hands the logic its decisions in batches of 32 ring cycles. The
case now keeps recording until it holds 10^5 decisions.
