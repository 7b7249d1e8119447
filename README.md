# revolvingphase

revolvingphase is a 16 Gb/s NRZ receiver slice for the host link between a processor and an accelerator
card. It is drawn at transistor level on the ASAP7 FinFET predictive models and runs from 0.7 V ±5 %
between −40 and 125 °C. A two-stage CML CTLE feeds eight CML master-slave samplers at quarter rate, four
for data and four for edges. A four-stage differential ring gives the eight 4 GHz sampling phases, and an
Alexander phase detector steers the ring's proportional path. Four CML clock buffers carry the phases to
the samplers, so the ring sees no data-dependent load. The SystemVerilog logic trains the lane: it trims
each sampler's offset on an idle line, finds the ring's band and 10-bit DAC code against the 125 MHz
reference, and closes the CDR's integral path through the DAC. The same ring, run a few LSB away from
the data rate, lets the logic measure its own samplers by the beat-frequency method.

```
 bench TX 800 mVppd, 50 ohm, 20 ps --> channel (RLGC ladder, 14 dB at 8 GHz, 150 fF pad each end)
      | rxp rxn
 rx_term (50 ohm to 0.7 vdd) -> ctle_stage1 -> ctle_stage2 -+-> 4 data samplers on ph0 ph2 ph4 ph6 -+
                                                            +-> 4 edge samplers on ph1 ph3 ph5 ph7 -+ cml2cmos
                                                                                                    v
   ring: 4 stages --> 4 clock_buffer --> 8 phases      alexander_pd <-- aligner (c6, then c2) --> demux 1:4 x 8
   ^ band[2:0] dac[9:0] trims prop_en    up/dn <------'                divider /4 on c2 --> data[15:0] edge[15:0] clk1g
   |                                                                                                    v
   +----------------------------------- rx_logic (SystemVerilog) <-- clk_ref 125 MHz, registers ---------+
```

The channel, the bench transmitter and the reference current belong to the testbenches, not to the IP.

## Results

The figures below come from the CI run of commit ed0bdef on a clean clone (`.ci/run`, which runs
`make test`; signoff's `spec/values.csv` and each bench's log), on the schematics, with the global wire
estimates that the paper floorplan raised. The model rows are
figures of the bit-by-bit model, built at each corner from that corner's block simulations. The lane
carries one mismatch seed. Limits are the specification's, or the project's where the row says so.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| PRBS7 errors in the seeded transistor lane, bits compared | 0 errors, at least 127 bits | 0 in 141 | 0 in 140 | 0 in 144 | 0 in 145 | met |
| the same with doubled wire loads | 0 errors | | 0 in 144 | 0 in 144 | | met |
| eye height at the sampler inputs (lane) | at least 50 mV at ss | 220.2 mV | 227.4 mV | 298.4 mV | 160.6 mV | met |
| eye width at the sampler inputs (lane) | at least 0.40 UI at ss | 0.836 UI | 0.844 UI | 0.860 UI | 0.828 UI | met |
| eye with doubled wire loads (lane) | 50 mV, 0.40 UI at ss | | 226.8 mV, 0.844 UI | 297.9 mV, 0.860 UI | | met |
| energy of the lane | at most 2.5 pJ/bit at tt | 0.864 pJ/bit | 0.701 | 0.674 | 1.126 | met |
| model against lane eye, height and width (noiseless, untracked) | within 20 % | 1.7 %, 7.2 % | 0.8 %, 8.1 % | 4.0 %, 4.2 % | 10.6 %, 8.2 % | met |
| ring pre-check at the logic's codes (lane) | within 0.2 % | +0.023 % | +0.041 % | +0.043 % | +0.015 % | met |
| acquisition from any band at ±300 ppm (model) | at most 40 µs | 20.91 µs | 20.91 µs | 20.84 µs | 20.94 µs | met |
| timing margin at 1e-12 less aperture (model) | at least 0.1 UI | 0.728 UI | 0.748 UI | 0.756 UI | 0.748 UI | met |
| the same with doubled wire loads (model) | at least 0.1 UI | 0.764 UI | 0.724 UI | 0.748 UI | 0.756 UI | met |
| setup plus hold, beat method, 100 mVppd (sampler) | at most 10 ps at ss | | 1 ps (2 wired) | 0 ps (0 wired) | | met |
| ambiguity width, 100 mVppd (sampler) | reported | 5.5 mV | 7.5 mV | 3.5 mV | 8.5 mV | |
| latch swing (sampler, project row) | 270 to 330 mV | 295.3 mV | 283.3 mV | 281.8 mV | 308.1 mV | met |
| offset of 16 seeded slices, before and after trim (offset) | at most 12 mV after | 11.80, 2.36 mV | 10.85, 2.79 | 10.86, 2.23 | 11.98, 4.79 | met |
| offset with codes frozen at the other temperature end (offset, project row) | at most 12 mV | 4.23 mV | 3.85 mV | 3.85 mV | 5.70 mV | met |
| trim step and reach (offset) | plan: 1 to 3 mV, at least 60 mV | 1.40, 84.8 mV | 1.41, 72.9 | 1.45, 84.1 | 1.36, 83.7 | met |
| ring bands, lowest and highest frequency | at most 3.6, at least 4.4 GHz | 2.888, 5.333 GHz | 2.777, 5.300 | 2.902, 5.903 | 3.045, 5.146 | met |
| smallest overlap of adjacent bands | at least 1 MHz | 1162 MHz | 1186 MHz | 1479 MHz | 985 MHz | met |
| ring shift with data activity (project row) | at most 0.05 % | 0.008 % | 0.002 % | 0.017 % | 0.019 % | met |
| DAC span spare and step (project rows) | at least 0 %, at most 0.06 % | 12.0 %, 0.042 % | 5.0 %, 0.045 % | 9.4 %, 0.053 % | 6.1 %, 0.034 % | met |
| ring drift at fixed codes, fastest code (ring) | reported | 8.36 %, 5.373 GHz | 12.23 %, 5.332 | 12.34 %, 5.923 | 9.00 %, 5.184 | |
| phase-detector hold slack (backend, project row) | at least 20 ps | 40.9 ps | 63.2 ps | 57.6 ps | 27.1 ps | met |
| retiming setup and hold slack (backend, project rows) | at least 20 ps | 59.4, 40.9 ps | 68.1, 36.1 | 56.1, 51.4 | 56.4, 27.1 | met |
| top clock of divider and demultiplexers, bits wrong (backend, project rows) | at least 6.0 GHz, 0 | 6.0 GHz, 0 | 6.0, 0 | 6.1, 0 | 6.0, 0 | met |
| logic bench: failures, cases, unknown bits after reset (RTL around the model) | 0, at least 18, 0 | 0, 32, 0 | | | | met |
| channel loss at 8 GHz, pads included (bench model) | 14.0 to 14.5 dB | 14.25 dB | | | | met |
| 17 dB channel loss at 8 GHz (bench model) | 17.0 to 17.5 dB | 17.25 dB | | | | met |

Doubled wire loads (wire_scale 2, the layout estimate) shift the figures of that run by little, and the
datasheet's section on the layout estimate gives every shift. The lane's eye height moves by −0.6 mV at
ss_hot and −0.5 mV at ss_cold, and its width not at all. The sampler's setup plus hold goes from 1 to 2 ps
at ss_hot and stays 0 ps at ss_cold, while its clock to output grows from 27.5 to 40.6 ps at ss_hot and
from 35.1 to 46.8 ps at ss_cold. The model's timing margin moves by +0.036, −0.024, −0.008 and +0.008 UI at
tt, ss_hot, ss_cold and ff_cold, in steps of the sampler's aperture, which the beat method resolves to
1 ps.

The crossed corners that are project rows ran in the same CI run: the fastest band with slow passives on
ff_cold transistors reached 4.598 GHz (at least 4.4), the back end with fast passives on ss_hot
transistors delivered 0 bits wrong at its top clock, and the latch held 271.4 mV on ff transistors at
125 °C and 0.665 V (at least 270). With fast passives on ss_hot transistors the sampler lost 2 decisions
in its race sweeps, so that row stays listed in `signoff/pending`, with the flow rows and the parts not
built yet.

Each bench point's CPU time in that run was: lane 585 to 800 s, offset 307 to 457 s, backend 280 to
314 s, sampler 133 to 192 s, ring 184 to 212 s, model 159 to 199 s, logic 49 s. The whole run took 25
minutes on 8 cores, and its bench points add up to about 181 CPU minutes. The CI run of commit 57bb418,
on the same circuits, gave the same figures in 32 minutes and about 230 CPU minutes (lane 832 to 1073 s,
offset 415 to 632 s), so a point's CPU time moves with the machine's load. The CI run of commit e926d50,
after a fix to the runner alone (each run folder's ngspice start-up file is now written whole, by a rename),
gave the same figures again in 27 minutes and about 198 CPU minutes (lane 715 to 881 s, offset 356 to
559 s, sampler 146 to 207 s, ring 140 to 196 s, model 172 to 211 s, backend 277 to 309 s, logic 50 s). The CI
run of commit 51454db, after expression reading was shared between two tools, gave the same figures in 26
minutes and about 199 CPU minutes (lane 769 to 939 s, offset 374 to 597 s, sampler 138 to 198 s, ring 146
to 200 s, model 165 to 213 s, backend 242 to 259 s, logic 47 s).

The sampler bench clocks one sampler with a sine shaped like the ring's phases and simulates 128 cycles
around each of the two passings of a data edge in a beat, at 0.5 ps a cycle. Its noiseless run resolves the
error window to one such step, so its setup plus hold is the deterministic part of the aperture only. Two
sweeps at 600 mVppd, above the largest swing at the sampler inputs in the lane runs (518 mVppd at
ss_cold), check that no decision changes after the falling clock crossing, where a master that opens
before its slave closes would let the next bit through.

The lane's eye is measured on the differential CTLE output, folded at the transmitter's UI over the PRBS
period. The model bench measures the channel, front end, sampler and ring at its corner, runs the logic
in Icarus around the bit-by-bit model for acquisition, and gives the tracked eye at an estimated 1e-12
with ±300 ppm and 0.5 ps rms random jitter, less the sampler's aperture. The offset bench trims 16 seeded
slices with the logic's own search. The crossed corners (slow and cold at high supply, fast and hot at
low supply, and passives against transistors) were run outside CI with `make crossed-corners`; the design
note "Crossed corners" gives every figure, and the cases that once failed are rows of the project.

![Eye at the sampler inputs at tt, from the first nominal lane run, before the seeded lane](doc/plots/eye_tt.png)
![Eye at the sampler inputs at ss_hot with doubled wire loads, lane bench, CI run of commit ed0bdef](doc/plots/eye_ss_hot_wired.png)
![Channel loss](doc/plots/channel_loss.png)

Every figure comes from ngspice on the schematics (leaf cells from xschem, levels above in SPICE), with
ideal resistors and capacitors carrying their corner spread, 0.15 fF on every local net and the estimated
global wire loads. No layout exists, so no figure is from an extracted layout. The layout view is the
wire estimate doubled (wire_scale 2), and every global estimate covers the figure of a floorplan on paper
(`make floorplan`); the datasheet's section on the layout estimate gives the floorplan, the estimates it
raised and the shift of each wired figure.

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
| `make unit` | runs the unit tests (pytest, with the cocotb tests of the logic's parts in Icarus) |
| `make model-cases` | remakes the model parameter sets of the four corners in `tests/cases/` from the model bench's block runs |
| `make ring-seeds` | runs the ring over 16 fixed mismatch seeds at tt and prints the spread, phase spacing and largest DAC step |
| `make crossed-corners` | runs the ring, backend, sampler, trim and model benches at the five crossed corners into `build/crossed/` |
| `make floorplan` | places the slice on paper, costs every global route at the kit's wire capacitance, and writes the page "Global wire estimate" and its plot into `doc/` |
| `make logic-timing` | maps the logic onto the ASAP7 cells with Yosys and times it with OpenSTA against its constraints, an estimate before the flow |
| `signoff sim signoff/revolvingphase.toml BENCH --corner CORNER --out DIR -j 1` | runs one bench (channel, sampler, trim, offset, ring, model, backend, logic or lane) at one corner |
| `make test` | netlists, runs pytest, runs `signoff run signoff/revolvingphase.toml` whole, then prints `signoff/pending` |

`make test` is the test command that CI runs (`.ci/run` installs the packages first).
The `.ci/run` that gave the results above took 25 minutes on 8 cores and about 181 CPU minutes, so a
2-core machine, where signoff runs two benches at a time, needs over 90 minutes. Start it in the
background.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells and the two ASAP7 FinFET symbols |
| `spice/` | levels above the leaves, and the generated channel decks |
| `benches/` | testbenches, one script a bench |
| `revolvingphase/` | measurement code shared by the benches |
| `model/` | the bit-by-bit lane model and its measurements |
| `rtl/` | the SystemVerilog logic and its timing constraints |
| `tb/` | the cocotb testbenches of the logic, around the model |
| `tools/` | netlister, channel generator, model parameter sets, logic timing estimate, paper floorplan, table of the layout estimate's shifts, eye plot |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet (its section on the layout estimate so far), global wire estimate, design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
