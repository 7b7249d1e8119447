# Ring frequency moves with the data at the samplers

The lane's first pre-check came out about 1 % below the code that the lane-loaded ring table had chosen,
at tt and at ss_hot alike. The ring table feeds its eight samplers a DC input, while the lane feeds them
the 1010 preamble through the channel and both CTLE stages.

Single ngspice runs of the lane bench's ring table deck at tt, band 5 and DAC 148, run outside CI and measured
over 0.8 to 2.0 ns, separate the causes. The lane row is the first pre-check of the lane bench at tt.

| sampler input | ring frequency |
|---|---|
| DC, 100 mV differential (the ring table's own) | 4.0006 GHz |
| DC, 300 mV differential | 4.0004 GHz |
| DC, 500 mV differential | 4.0066 GHz |
| front end on a DC input | 4.0067 GHz |
| front end on a full-swing 1010 at 16 Gb/s | 3.9343 GHz |
| the lane itself, pre-check on the preamble | 3.9595 GHz |

A load of 1 to 20 fF on the clock converters' outputs moved the frequency by under 0.01 %. The cause is
the samplers' data activity. While the data switches, the clock pair's common source follows the data
pair, and the gate charge that each phase must move changes with it.

The pre-check already runs on the lane with the preamble, so the code that it accepts holds during the
preamble. During the PRBS period, which has half the transition density, the recovered clock averaged
4.003 to 4.008 GHz in the lane runs of the first sign-off, within reach of the proportional path. The
bench therefore keeps two pre-checks, the second at the corrected DAC code. The model must carry this
pattern dependence as a frequency offset of the ring, or the acquisition figure will be optimistic.

## Larger after the hold skew

After the latches were biased towards hold (see the note on the latch race), the lane at ss_cold in the
sign-off run of that change made 26 errors in 143 bits with an eye of 280 mV by 0.86 UI. The
pre-check set the ring to 4.0037 GHz on the 1010 preamble, and the proportional path held it at 4.005
to 4.015 GHz there, measured on clk1g. During the PRBS period clk1g ran at 4.024 to 4.041 GHz, 0.6 to
1.0 % above the data, and the sampling phase slipped through the eye. In the first sign-off, before the
skew, the same period ran at 4.000 to 4.017 GHz at ss_cold. The lanes at tt, ss_hot and ff_cold made no
errors in the same run.

The proportional path covers 0.25 %, and the integral path that would follow a change of pattern sits in
the logic, which is not built. The cure belongs in the sampler's clock input: its load must not depend on
the data. Until then the row stands in the pending list.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.

## Fixed by the clock buffers

The ring now drives only four CML clock buffers, and the samplers hang on the buffers (see the note on the
clock buffers). The ring bench runs the ring, buffers, both CTLE stages and the latches of the eight
samplers at band 4 and code 512, first on DC data, then on a 16 Gb/s 1010 from a 50 ohm source with 20 ps
edges, then on DC again, and compares the 1010 segment with the mean of the two DC segments. The project's
own row holds that shift under 0.05 % at every corner.

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| frequency shift on 1010 | -0.013 % | +0.0002 % | -0.011 % | -0.016 % |

The figures are from the ring bench through signoff sim, on the schematics.
