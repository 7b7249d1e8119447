# Retiming slack of the CMOS back end

The plan asks for 20 ps of setup and of hold slack at every retiming edge behind the samplers, at every
corner. The lane bench cannot show that: its sampler outputs arrive wherever the one lane run puts them,
and it prints no slack. The backend bench (benches/backend.py) measures it on the aligner, phase
detector, divider and demultiplexers as transistors, wired as in the lane.

## Stimulus

A sine pair of 0.11 V a side around vdd − 0.125 V, shaped like a ring phase pair, drives two cml2cmos
converters through 50 ohm a side, one for c2 and one, with its inputs crossed, for c6. Each phase net
carries its 5 fF estimate. The eight sampler outputs come from cml2cmos converters as well, each fed a
CML pair of 0.30 V a side behind the latch's 750 ohm load, so each stream reaches CMOS with the
converter's own edge. Every stream carries PRBS7 decisions in sampling order.

The sampler bench prints a clock-to-output of about 40 to 60 ps from the crossing of the sampler's clock
pair to its CMOS output (clock_to_q_ps and clock_to_q_max_ps). The backend bench places each output
38 ps after its phase crossing in one cycle and 62 ps in the next, alternating between neighbouring
streams, and fails unless the outputs it measures span at least 40 to 60 ps. The early outputs set the
hold of the first stage, the late ones its setup.

## Setup and hold of the capturing cells

The bench first finds the setup and hold time of the TSPC flop (cmos_tspc) and of the static latch
(cmos_latch) at the corner. The dff (cmos_dff) is the TSPC flop with an inverter on its output, and each
TSPC copy carries exactly that inverter as its load, so the dff takes the TSPC figures. Each copy sees a
clock from its own cml2cmos converter and data through a cmos_inv, and the offset is measured at the
copy's pins. A copy passes when its output ends within 10 % of the supply of the right level and its
clock-to-output (for a latch in setup, its data-to-output) stays within 110 % of a reference copy whose
data changed far from the edge.

The search is bounded: nine offsets for each cell, test and data direction over −50 to 50 ps, then nine
more across the bracket that the first round found. The setup or hold time is the passing end of the
bracket, for the worse data direction, so it is pessimistic by at most the last step (about 2 ps).

## Retiming edges

Every capturing edge after the divider's reset counts, and each slack is the measured arrival at that
cell's pins less its own setup or hold time.

| group | clock pin | cell | data pins |
|---|---|---|---|
| aligner_c6 | c6 rising | tspc | d0 e0 d1 e1 |
| aligner_c2 | c2 rising | dff | the c6 flops' outputs, d2 e2 d3 e3 |
| phase_detector | c2 rising | tspc | the eight exclusive-or outputs, the delayed ae3 |
| demux_bank1 to 3 | load1 to load3 falling | latch | ad0 to ae3 |
| demux_bank0 | load0 falling | latch | the staged bits and the inverted aligned word |
| clk1g_launch | c2 rising | tspc | clk1g |
| divider_count | c2 rising | tspc | the two delayed next states |
| demux_count | inverted c2 rising | dff | the retimed clk1g, the delayed first phase bit |

## Figures

From the backend bench (schematic), at 4 GHz. The CPU time is the whole point: eight small
characterisation runs of 2 to 6 s, the 4 GHz run of 4 ns (39 to 58 s) and the 6 GHz run of 2.65 ns
(28 to 39 s). It moves by a fifth with the load of the machine.

| corner | retime_setup_slack_ps | retime_hold_slack_ps | pd_hold_slack_ps | word_errors | CPU |
|---|---|---|---|---|---|
| tt | 48.6 | 41.2 | 41.2 | 0 | 99 s |
| ss_hot | 53.4 | 33.2 | 60.3 | 0 | 114 s |
| ss_cold | 42.6 | 48.8 | 55.6 | 0 | 91 s |
| ff_cold | 46.9 | 28.4 | 28.4 | 0 | 124 s |

The worst setup is always at the c6 flops, where the latest sampler output meets c6, and it does not
depend on the back end. The worst hold is at the phase detector's registers at tt and ff_cold, and at the
c2 flops of streams d2 to e3 at ss_hot and ss_cold, where the earliest sampler output follows c2.
