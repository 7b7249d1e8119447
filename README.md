# revolvingphase

revolvingphase is a 16 Gb/s NRZ receiver slice for the host link between a processor and an accelerator
card. It is drawn at transistor level on the ASAP7 FinFET predictive models and runs from 0.7 V ±5 %
between −40 and 125 °C. A two-stage CML CTLE feeds eight CML master-slave samplers at quarter rate, four
for data and four for edges. A four-stage differential ring gives the eight 4 GHz sampling phases, and an
Alexander phase detector steers the ring's proportional path. The same ring, run a few MHz away from the
data rate, lets the lane measure its own samplers by the beat-frequency method.

```
 bench TX 800 mVppd, 50 ohm, 20 ps --> channel (RLGC ladder, 14 dB at 8 GHz, 150 fF pad each end)
      | rxp rxn
 rx_term (50 ohm to 0.7 vdd) -> ctle_stage1 -> ctle_stage2 -+-> 4 data samplers on ph0 ph2 ph4 ph6 -+
                                                            +-> 4 edge samplers on ph1 ph3 ph5 ph7 -+ cml2cmos
                                                                                                    v
   ring: 4 stages, 8 phases <-- up/dn <-- alexander_pd <-- aligner (c6, then c2) --> demux 1:4 x 8
   band[2:0] dac[7:0]                                       divider /4 on c2 -->  data[15:0] edge[15:0] clk1g
```

The channel, the bench transmitter and the reference current belong to the testbenches, not to the IP.

## Results

All figures below come from the last `make test` run through `.ci/run` on a clean clone, after the
latches were biased towards hold (signoff's `build/signoff/revolvingphase/spec/values.csv` and the bench
logs), on the schematics. The run before it, on 6 cores, gave the same values. Limits are the
specification's.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared (whole transistor lane) | 0 errors, 127 bits | 0 in 143 | 0 in 143 | 26 in 143 | 0 in 143 | met at tt, ss_hot, ff_cold; missed at ss_cold |
| eye height at the sampler inputs | at least 50 mV at ss | 210 mV | 216 mV | 280 mV | 153 mV | met |
| eye width at the sampler inputs | at least 0.40 UI at ss | 0.84 UI | 0.85 UI | 0.86 UI | 0.82 UI | met |
| eye with doubled wire loads | 50 mV, 0.40 UI at ss | | not run | not run | | missed: the ring cannot reach 4 GHz |
| energy of the lane | at most 2.5 pJ/bit at tt | 0.78 pJ/bit | 0.61 | 0.62 | 0.99 | met |
| setup plus hold, beat method, 100 mVppd | at most 10 ps at ss | | 2.0 ps | 1.0 ps | | met (also with doubled wire loads) |
| ambiguity width, 100 mVppd | reported | 5.5 mV | 0.5 mV | 5.5 mV | 9.5 mV | |
| decisions lost to a latch race, 600 mVppd | none | 0 | 0 | 0 | 0 | |
| ring bands, lowest frequency | at most 3.6 GHz | 3.50 GHz | 3.07 GHz | 3.48 GHz | 3.76 GHz | missed at ff_cold |
| ring bands, highest frequency | at least 4.4 GHz | 5.24 GHz | 4.74 GHz | 5.30 GHz | 5.49 GHz | met |
| smallest overlap of adjacent bands | at least 1 MHz | 126 MHz | 69 MHz | 28 MHz | 234 MHz | met |
| channel loss at 8 GHz, pads included | 14.0 to 14.5 dB | 14.25 dB | | | | met (bench model) |
| 17 dB channel loss at 8 GHz | 17.0 to 17.5 dB | 17.25 dB | | | | met (bench model) |

The errors at ss_cold come from the ring's frequency, which rises by 0.6 to 1.0 % when the 1010 preamble
gives way to the PRBS period and the samplers' data activity falls. That is beyond the 0.25 % of the
proportional path, and the integral path that would follow it belongs to the logic, which is not built
yet. The design note on the ring and data activity gives the figures.

The sampler bench clocks one sampler with a sine shaped like the ring's phases and simulates 128 cycles
around each of the two passings of a data edge in a beat, at 0.5 ps a cycle. Its noiseless run resolves the
error window to one such step, so its setup plus hold is the deterministic part of the aperture only. Two
sweeps at 600 mVppd, above the largest swing at the sampler inputs in the lane runs of the first
sign-off (518 mVppd at ss_cold), check that no decision changes after the falling clock crossing, where
a master that opens before its slave closes would let the next bit through.

The lane's eye is measured on the differential CTLE output, folded at the transmitter's UI over the PRBS
period. The offset, acquisition, timing margin, model agreement, logic and flow rows have no bench yet.

![Eye at the sampler inputs, tt](doc/plots/eye_tt.png)
![Channel loss](doc/plots/channel_loss.png)

Every figure comes from ngspice on the schematics (leaf cells from xschem, levels above in SPICE), with
ideal resistors and capacitors carrying their corner spread, 0.15 fF on every local net and the estimated
global wire loads. No layout exists, so no figure is from an extracted layout.

The transistor lane runs as the chip is brought up, with one fixed mismatch seed (seed 1, 20 mV for one
fin) drawn on every FinFET of every deck by its instance path. It measures its own ring table and its
eight samplers' offsets and trim steps on its seeded instances, builds a model parameter set from them
and from the model bench's front-end and sampler figures, and lets the logic acquire and trim on that
model in Icarus. At the logic's band, DAC and trims the seeded ring must run within ±0.2 % of 4 GHz ×
(1 + 300 ppm), or the run fails before the long transient. The whole lane then carries 32 UI of 1010
preamble, one 127-bit PRBS7 period and a flush at +300 ppm through channel14. Its data starts at the
sampling phase that the pre-check measured, since 32 UI pull the clock in by only about 8 ps.
The model's noiseless eye over the same bits is compared with the transistors'. ngspice adds no noise,
so a run of that length proves no low error rate, and its bit count is given with each result. The
design note "Training the seeded lane" gives the steps, their CPU time and the figures of each corner.

The rows that are not met yet, and the parts of the specification that are not built yet, are listed with
their reasons in `signoff/pending`, which the test command prints.

## Tools

You need these on the machine: ngspice 45 with the BSIM-CMG OSDI library of the ASAP7 kit (`$PDK_ROOT`),
xschem, Python 3.11 with the packages of `requirements.txt`, GNU make, and `signoff`, the sign-off
command that judges the project against its locked limits. Only a last line of `SIGNOFF PASS` from
`signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make netlists` | netlists every xschem leaf cell into `build/netlist/`, adding the local wire loads |
| `make lane` | runs the seeded lane bench at the typical corner through `signoff sim` |
| `signoff sim signoff/revolvingphase.toml lane --corner ss_hot --at wire_scale=2 --out build/lane -j 1` | runs one lane point (here ss_hot with doubled wire loads): block measurements, training on the model, pre-check and the whole lane, within about 900 CPU seconds |
| `make test` | netlists, runs pytest, runs `signoff run signoff/revolvingphase.toml` whole, then prints `signoff/pending` |

`make test` is the test command that CI runs (`.ci/run` installs the packages first).
The `.ci/run` that gave the results above took 28 minutes on 8 cores, and the one before it 27 minutes on
6 cores. An earlier run of this change took 86 minutes on 2 cores, where signoff runs two benches at a
time. Start it in the background.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells and the two ASAP7 FinFET symbols |
| `spice/` | levels above the leaves, and the generated channel decks |
| `benches/` | testbenches, one script a bench |
| `revolvingphase/` | measurement code shared by the benches |
| `tools/` | netlister and channel generator |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
