# Hold slack at the phase detector's registers

With TSPC flops the clock-to-q fell from about 27 ps to 11 to 17 ps, so the aligned word changed only
11.4 ps after c2 at the phase detector's register inputs at ff_cold. Against that flop's hold time this
left about 8 ps of hold slack, under the 20 ps that the plan asks of every retiming edge. The register of
the previous E3 (ae3_prev) made it worse: it feeds the dn3 exclusive-or from a flop on the same c2 edge, so
the dn3 register saw only one clock-to-q and one gate, 12.7 ps after c2 at ff_cold.

Every input of the phase detector (ad0 to ae3) now passes through four 1-fin inverters of SRAM Vt, the
slowest flavour of the kit, before the exclusive-or gates, and ae3_prev passes through four more before
its output inverter. These 72 devices sit inside the phase detector, so the demultiplexers still take the
aligned word as early as before.

The backend bench's 4 GHz deck, run once outside sign-off with the earlier phase detector at ff_cold and
the TSPC figures of that corner, gives 7.6 ps of hold slack at its registers, as the lane had shown.

## Attempts

| attempt | change | result (backend bench, schematic) |
|---|---|---|
| 1 | regular-Vt output stage in the flop | 1.1 ps more hold, reverted |
| 2 | four 1-fin regular-Vt inverters on every aligner output, and on ae3_prev | 23.7 ps of hold at ff_cold, too close to 20 ps with a 2 ps sweep resolution |
| 3 | the same with SRAM-Vt inverters | 27.8 ps at ff_cold, but at ss_hot the aligned word came 98 ps after c2 and the demultiplexers' staging latches kept only 26.5 ps of setup |
| 4 | SRAM-Vt inverters inside the phase detector, on its eight inputs and on ae3_prev | 28.4 ps at ff_cold, and the demultiplexers' setup is back to 93 ps or more at ss_hot |

An SRAM-Vt stage is about 2.5 times slower at ss_hot than at ff_cold, against 1.4 times for an lvt
inverter. That ratio costs setup only where nothing needs it, because the phase detector's registers
keep 97 ps of setup at ss_hot.

## Figures

From the backend bench at 4 GHz (schematic), with the sampler outputs arriving 38 to 63 ps after their
phases. Each slack is the measured arrival at the register's pins less the TSPC flop's own setup or hold
time, found in the same run.

| corner | hold slack | setup slack | TSPC hold | TSPC setup |
|---|---|---|---|---|
| tt | 41.2 ps | 147.9 ps | 8.0 ps | 14.0 ps |
| ss_hot | 60.3 ps | 97.4 ps | 12.5 ps | 17.2 ps |
| ss_cold | 55.6 ps | 116.9 ps | 12.2 ps | 17.3 ps |
| ff_cold | 28.4 ps | 176.8 ps | 5.1 ps | 10.9 ps |

The proportional path's latency does not change, because the registers still take each word on the
same c2 edge and drive the votes from it.
