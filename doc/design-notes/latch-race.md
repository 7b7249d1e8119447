# Master and slave latch open together on the ring's clock

At ff_cold the lane made 6 errors in 178 bits with an open eye. A rerun of that lane deck outside CI, with
the ring phases and every data sampler's output written, showed that each of the four data samplers had
decided every bit correctly against the analog input at its sampling instant. The errors came later. A
sampler's output changed either about 5 ps after the rising clock crossing, as intended, or about 140 ps
after it, which is 15 ps after the falling crossing, and then showed the next bit but one. The aligner
took that bit. At tt, after the DAC code of the first pre-check moved by one step, the lane made 1 error
in 145 bits in the same way.

The latches race. The ring gives a near sine of about 230 mV differential peak, with 6.5 mV/ps at the
crossing, so each clock pair passes through its switching region for about 30 ps. The master's track pair
takes a real share of the tail while the differential clock is still 100 mV positive, and with a large
input (about 150 mV) the master flips before the crossing. The slave is still partly transparent then
and follows it. The sampler bench clocked the sampler with 20 ps edges and 100 mVppd data, so it never
showed this.

A single sampler at ff_cold, clocked by a sine like the ring's and fed a 1010 whose edges slide from 20 ps
after to 130 ps before the falling clock crossing, reproduced it. At 400 mVppd the output changed after
the falling crossing in 131 of 196 cycles.

The fix biases each latch towards hold. The divider that biases the AC-coupled clock gates now has a
middle resistor, and the hold gate sits above the track gate. A 59 mV skew cleared the sweep at ff_cold up
to 600 mVppd, but the sampler bench at ss_hot still lost 2 decisions there: the master began to flip while
the clock was still 190 mV positive, since the track switch is not fully off in hold. Single race sweeps
at ss_hot, run outside CI, gave:

| hold skew | decisions lost at 600 mVppd | clock to q |
|---|---|---|
| 59 mV | 2 | 20 ps |
| 100 mV | 0 | 28 ps |
| 150 mV | 0 | 37 ps |

The latch now uses 100 mV, which also cleared the same sweep at tt, ss_cold and ff_cold. The largest
swing at the sampler inputs in the lane runs of the first sign-off was 518 mVppd (ss_cold), so 600 mVppd
covers the lane. The sampler bench now clocks the sampler with a sine of the ring's swing and adds two
race sweeps at 600 mVppd, and it fails if any decision changes after the falling crossing.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
