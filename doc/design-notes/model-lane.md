# Bit-by-bit model of the lane

The model in `model/` steps the lane one 4 GHz ring cycle at a time. It carries the bits on the line, the
waveform they make at the sampler inputs, the ring's frequency and phases, the eight samplers and the
Alexander votes of the proportional path. The logic's cocotb bench closes its loops around it, and the
model bench takes every figure of it from block simulations at the corner. It uses numpy only.

## Equations

The waveform at the sampler inputs starts from the pulse responses of the bits sent. In its linear form
it is v(t) = Σk ak h(t − tk), with ak = +1 for a one, −1 for a zero and 0 on an idle line, and h is half
the difference between the responses to a lone one and to all zeros. It comes from one `.ac` of the
bench transmitter's 50 ohm source, channel14, the termination, both CTLE stages and the eight samplers
that load them, so the front end loads the channel as it does in the lane. The samplers' clocks stand at
a snapshot of the ring, four masters tracking and four holding.

Both CTLE stages compress a full-swing bit by 12 to 17 % at DC, so the front end is split at stage 1's
output into a Wiener-Hammerstein chain, v = G2(h2 ∗ G1(Σk ak h1(t − tk))). Here h1 is the pulse response
at stage 1's output, h2 stage 2's impulse response (the `.ac` ratio of the two outputs, rolled off above
40 GHz where stage 1 passes nothing), and G1 and G2 the stages' DC curves from a sweep of the
transmitter's open differential. The chain holds the compression of long runs exactly and that of fast
edges approximately. The bench fails unless h1 through h2 gives the whole pulse response within 2 % of
its peak. Where a pattern has filled the taps, the model reads a periodic table of the chain's waveform;
within about 60 bits after the line changes pattern it uses the linear sum.

The ring runs at f = F(band, dac) (1 + d + a ρ + p v) (1 + su U − sd D). F interpolates the band table
linearly between its measured codes, d is the drift accumulated at the rate given to `set_drift`, a is
the activity shift and ρ the line's transition density. p v is the supply's pushing times the step set by
`set_supply_step` and the ripple set by `set_supply_ripple`. su and sd are the fractional steps of one up
unit and one dn unit, and U and D the counts of up and dn units that reach the ring. The replica has a
switch of its own for every up and dn line of the phase detector, so the units act on the two counts
apart, not on the net vote, and a cycle that switches on an up and a dn unit together still moves the
ring by su − sd. A vote cast in cycle j reaches the ring over one cycle after the latency L = m + x
cycles, so cycle j sees (1 − x) U(j − m) + x U(j − m − 1), and the same for D. Every cycle's period then
takes a Gaussian step of the ring's walk κ (s per √cycle).

Sampler i decides at t = tj + pi Tj / 8 + ep + jitter, where pi is its ring phase (Dk on φ2k, Ek on φ2k+1)
and ep that phase's spacing error. It decides one when v(t) + noise + offseti − codei × step + hi (qi − ½)
is above zero, where hi is the sampler's hysteresis and qi its own previous decision. Where that sum crosses zero within half the aperture of t, the decision is a coin toss, so a
beat scan sees an error window as wide as the aperture. The votes are UPk = Dk ⊕ Ek and DNk = Ek ⊕ Dk+1,
the fourth pair taking the previous cycle's E3 as the phase detector does.

`next_cycle` returns the clk1g period (four ring periods) and the data and edge words, bit 4j + k
holding Dk or Ek of ring cycle j, j = 0 the oldest.

## Parameters

`model/parameters.py` holds one corner's `LaneParameters`, written to JSON with `save` and read with
`load`, which fails on a missing, unknown or garbled field.

| field | unit | taken from |
|---|---|---|
| band_codes, band_table | code, Hz | the ring bench's deck: all bands at mid code, codes 0 and 2^N − 1 at band 4, the other bands' ends at band 4's fractional reach |
| prop_step_up, prop_step_down | fraction a unit | a ring run at the band and code nearest 4 GHz: no units, four up units, four dn units, each against no units, with their signs (negative where a unit moves the ring the wrong way); optional, both prop_step where left out |
| prop_step | fraction a unit | the mean of the two |
| prop_latency_cycles | 4 GHz cycles | a run of converters, aligner and phase detector from held sampler outputs, plus the same ring run's delay from the units' gates (design note "Timing margin from the transistors") |
| hysteresis | V | the distance between the turns of the offset ramps, one figure for all eight samplers or a list of eight; optional, 0 |
| ring_walk | s per √cycle | `measure_ring_walk` of the ring's noise bench at the code nearest 4 GHz; optional, 0 |
| supply_pushing | [Hz, fraction a volt] | DC from a run at vdd + 10 mV, 10 and 100 MHz from the ring run's response to a 10 mV supply step; optional, none |
| phase_errors | s | the same run, band 4, each phase's rising crossings against k T/8 |
| activity_shift | fraction | 0, not measured yet |
| pulse_start, pulse_step, pulse_response | s, V | the `.ac` above, through an FFT with one 62.5 ps bit of 20 ps edges |
| middle_pulse_start, middle_pulse_response | s, V | the same at stage 1's output |
| second_stage_start, second_stage_response | s, 1/s | the ratio of the two outputs' transfers, through an inverse FFT |
| first_stage_curve, second_stage_curve | V | the DC sweep, each stage's linear output against its actual output |
| noise_rms | V | `.noise` of the same deck at the sampler inputs, 1 MHz to 50 GHz, without KLU |
| aperture | s | the sampler bench's deck: a 12-cycle beat at fCK/2 + 80 MHz, then a 32-cycle beat at fCK/2 + 4 MHz on the rising data edge |
| offsets, trim_step | V | two samplers on input ramps, code 0 up and down, code 16 up |
| clock_to_output | s | the coarse beat's clean cycles |

N is read from `localparam int DAC_BITS = N;` in `rtl/revolvingphase_pkg.sv`, and the bench fails if the
line is missing. Where the ring level has fewer DAC inputs than N, the ring's own end and mid codes stand
for 0, 2^(N − 1) and 2^N − 1, and the parameter set's notes say so.

## Eyes

`model.eye.untracked_eye(parameters, codes, ppm)` makes the eye of the agreement rows as the transistor
lane makes its own. The bits are those of `revolvingphase.transmitter.transmit` (160 UI of 1010, one
PRBS7 period and the flush), the waveform is the noiseless sum above, and `revolvingphase.eye.measure`
folds it at the transmitter's UI over the PRBS period. The model's input waveform does not depend on the
band, DAC or trim codes, so they are only checked against the parameter set.

`model.eye.tracked_eye(parameters, ppm)` serves the timing margin only. The lane runs locked with its
proportional path, with the DAC at the code nearest the data rate (where the integral path settles) and
trims that cancel the offsets, through 160 UI of 1010, 4000 settling bits and 100,000 tracked bits of
PRBS7. Each data decision n is taken at its clean sampling phase un, and the eye is open at an offset τ
where every decision keeps an (v(un + τ) + threshold) ≥ 7.03 √(σn² + (v′ σj)²). The random jitter σj is
0.5 ps rms and σn the front end's noise, so 7.03 σ stands for 1e-12. The width is the run of such offsets
that holds the sampling phase itself (the offset nearest zero), and the dither is the peak-to-peak wander
of D0's phase. A loop that holds its data samplers on the crossings therefore has no width, even where an
open run lies half a UI away.

## Model bench

`benches/model.py` measures the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, two ngspice
runs at a time, writes the parameter set to `model/parameters.json` in its run folder, and then runs the
model and the logic's sixteen acquisition cases (every start band at +300 and −300 ppm) through
`tb/run.py`. It prints:

| figure | meaning |
|---|---|
| acquisition_us | slowest acquisition of the sixteen cases, from reset release to lock; a case whose training ends in FAIL, or has not ended when the case stops waiting, counts at that wait (60 us) |
| acquisition_missed | cases of the sixteen that missed |
| margin_ui | narrower tracked eye width at 1e-12 of +300 and −300 ppm, with the ring's walk, less the aperture |
| margin_no_walk_ui | the same without the walk |
| eye_width_ui, eye_height_mv | that tracked eye's width and its inner height at 1e-12, with the walk |
| dither_pp_ps | peak-to-peak phase wander of the locked sampler without the walk |
| untracked_eye_height_mv, untracked_eye_width_ui | the noiseless eye of the agreement rows, at +300 ppm |
| aperture_ps | the sampler's setup plus hold from the short beats |
| prop_step_pct, prop_step_up_pct, prop_step_down_pct | the mean step and the steps of one up and one dn unit, with their signs |
| latency_cycles, latency_ps, ring_walk_ps, pushing_* | the measured latency, walk and pushing |
| random_jitter_ps, tracked_walk_ps, phase_spacing_ps, noise_time_ps, hysteresis_mv | the timing budget's parts at the corner |
| pull_in_ui, pull_in_ns | slowest pull-in from a quarter UI with the ring 0.1 % against it (design note "Pull-in from a quarter UI") |
| pull_in_unlocked | pull-in cases of the four that did not lock |
| cpu_s | CPU time of the bench, ngspice and Icarus included |

## Results

These figures come from one `signoff sim` of the model bench at every corner and wire scale, on the
schematics, with the ring level of 8 DAC inputs standing for the package's 10 bits. CPU time is that
of the whole point on a machine shared with other runs.

| corner | wire_scale | acquisition_us | margin_ui | eye_width_ui | eye_height_mv | dither_pp_ps | untracked eye | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 20.79 | 0.736 | 0.752 | 203.6 | 3.70 | 224.0 mV, 0.892 UI | 198 |
| ss_hot | 1 | 20.89 | 0.724 | 0.756 | 200.5 | 3.94 | 222.1 mV, 0.912 UI | 246 |
| ss_cold | 1 | 20.77 | 0.744 | 0.760 | 262.2 | 2.49 | 285.5 mV, 0.892 UI | 240 |
| ff_cold | 1 | 20.74 | 0.756 | 0.756 | 159.8 | 3.74 | 177.9 mV, 0.892 UI | 294 |
| ff_cold | 2 | 21.03 | 0.752 | 0.752 | 160.6 | 3.83 | 178.2 mV, 0.892 UI | 228 |

At tt, ss_hot and ss_cold with doubled wire loads the ring's fastest band reaches only 3.91, 3.40 and
3.82 GHz, so no band reaches the data rate, the bench stops before its tracked eye and prints no
margin. The aperture read 1.0 ps at tt and ss_cold, 2.0 ps at ss_hot and 0 at ff_cold, where the
window fell within one 0.5 ps step.

## Parameter sets for the logic bench

`make model-cases` runs the model bench through `signoff sim` at each corner with `MODEL_BLOCKS_ONLY=1`,
which stops it after the block measurements, and writes `tests/cases/model_<corner>.json`. Each file
says in its first field that it is generated, by which command and at which commit. Run it again
whenever a circuit that the model measures changes.

## What the model leaves out

- The ring's frequency change with the samplers' data activity is not measured, and the activity shift
  is 0.
- The front end's compression comes from DC curves, so fast edges that stage 2's peaking lifts
  are compressed as if they were slow. The transistor front end alone, run outside CI with the
  samplers on a snapshot of the ring, gave 222.9 mV and 0.856 UI at tt, against 224.0 mV and 0.892 UI
  from the chain and 237.2 mV and 0.896 UI from the linear sum.
- The sampler's falling data edge is not run; the nominal sampler is symmetric.
- Every block is nominal. Offsets are those of one nominal sampler, and mismatch is not drawn.
- The sampler's own noise is not carried. Supply noise is carried only where a case sets a step or a
  ripple.
