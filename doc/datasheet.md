# revolvingphase datasheet

revolvingphase is a 16 Gb/s NRZ receiver slice for the host link between a processor and an accelerator card. It is a pre-layout design on the ASAP7 FinFET predictive models and runs from 0.7 V ±5 % between −40 and 125 °C. You give it the differential line from the channel, a 50 µA reference current and a 125 MHz reference clock. It gives you 16 data bits and 16 edge bits with each rising edge of its 1 GHz word clock, and its logic trains the lane by itself after you set one register bit.

A two-stage CML CTLE feeds eight CML master-slave samplers at quarter rate, four for data and four for edges. A four-stage differential ring gives the eight 4 GHz sampling phases through four CML clock buffers. An Alexander phase detector steers the ring's proportional path, and the logic closes the integral path through the ring's 10-bit current DAC. The same ring, moved a few DAC codes away from the data rate, lets the logic measure any of its own samplers by the beat-frequency method, so you can read a sampler's setup plus hold in the system.

No compliance with a standard is claimed, and the channel, the bench transmitter and the reference current belong to the testbenches, not to the IP.

## Block diagram

![Block diagram of the slice, drawn by tools/plot_block_diagram.py](plots/block_diagram.png)

Data sampler Dk decides on phase φ2k and edge sampler Ek on φ2k+1, so Ek lies between Dk and Dk+1. The sampler outputs are converted to CMOS and retimed onto the CMOS clock of φ2 in two steps (φ6 of the same cycle, then φ2 of the next). The phase detector and the demultiplexers read the aligned word. A ÷4 divider on that clock gives clk1g, and eight 1:4 demultiplexers give the 32 output bits. The ring drives only the clock buffers, so the samplers' data-dependent clock load does not move its frequency.

## Ports

### Slice

These are the ports of the `rx_lane` subcircuit (`spice/rx_lane.sp`). Every control input is a static CMOS level between vss_lane and vdd_lane, driven by the logic.

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| rxp, rxn | in | 2 | analog, 16 Gb/s | line from the channel, terminated by 50 Ω on each side to 0.7 of the supply. Drive it DC-coupled at a common mode of 0.7 of the supply, as the testbenches do, or through coupling capacitors |
| iref | in | 1 | DC | reference current of the bias cell, 50 µA ±5 % into the pin |
| peak0, peak1 | in | 2 | static | CTLE peaking code, peak0 switching 55 fF and peak1 110 fF of degeneration a side in each stage; code 2 (peak1 high) for the 14 dB channel and code 3 for the 17 dB channel |
| band0 to band2 | in | 3 | static | ring band, binary, a higher code is slower |
| dac0 to dac9 | in | 10 | static | ring DAC code, binary, a higher code is faster |
| trim_d0_0 to trim_e3_6 | in | 8 × 7 | static | trim of each sampler (d0 to d3, e0 to e3), bit 0 first, two's complement; a positive code moves the decisions towards 0 |
| prop_en | in | 1 | static | enables the phase detector's votes into the ring |
| div_rst | in | 1 | static | holds the clk1g divider in reset while high |
| data0 to data15 | out | 16 | clk1g | bit 4j + k is Dk of 4 GHz cycle j, j = 0 the oldest |
| edge0 to edge15 | out | 16 | clk1g | bit 4j + k is Ek of cycle j, between data bit 4j + k and the next |
| clk1g | out | 1 | 1 GHz at lock | word clock, the ring's frequency divided by four |
| vdd_lane, vss_lane | supply | 2 | | 0.7 V ±5 % |

The ring's frequency at fixed codes follows iref about one for one, so the reference must hold ±5 %. The ring bench also runs iref at 47.5 and 52.5 µA, and the ring's drift and the DAC's span include them.

The ring's frequency at fixed codes also follows vdd, at −0.10 to −0.13 %/mV at DC and 10 MHz and −0.03 to −0.09 %/mV at 100 MHz (model bench at ss_hot, ss_cold and ff_cold, clean clone of commit f0565aa, schematic), against the plan's 0.01 %/mV to 10 MHz and 0.03 %/mV at 100 MHz. With that pushing, 10 mVpp of supply ripple at 1 or 10 MHz slips the tracked phase, so you must hold vdd's ripple to about 1 mVpp in the loop's band until the ring's bias ignores the supply (see the open items and the design note "Supply ripple on the trained lane").

The slice launches data and edge on the rising edge of clk1g. Capture them on the falling edge, which leaves half a clk1g period of setup and of hold. Word alignment after reset is arbitrary, because the PRBS checker and the phase detector need none.

### Logic

These are the ports of `rx_logic` (`rtl/rx_logic.sv`). The DAC width N is `DAC_BITS` in `rtl/revolvingphase_pkg.sv`, 10 at present.

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| clk_1g | in | 1 | | clk1g from the slice, up to the ring's fastest code divided by four during band search |
| data_1g, edge_1g | in | 16 each | clk_1g | the slice's data and edge bits, captured on the falling edge |
| clk_ref | in | 1 | | 125 MHz reference |
| rst_n | in | 1 | asynchronous | reset, active low, synchronised into each clock domain |
| reg_addr, reg_wdata, reg_write | in | 6, 16, 1 | clk_ref | register write, taken on the rising edge |
| reg_rdata | out | 16 | clk_ref | register read, valid one clk_ref cycle after reg_addr |
| band | out | 3 | static | to band0 to band2 |
| dac | out | N | static | to dac0 to dac9 |
| trim_d0 to trim_d3, trim_e0 to trim_e3 | out | 7 each | static | to each sampler's trim |
| prop_en | out | 1 | static | to prop_en |
| div_rst | out | 1 | static | to div_rst |

Inside the logic, a 1:2 stage pairs two clk_1g words into 32-bit data and edge words on clk_word (clk_1g divided by two), the older word in the low half. The trim search, the integral path, the PRBS checker and the eye scan run on clk_word. The sequencer, the frequency counter's windows, every time-out and the registers run on clk_ref, because clk_word comes from the ring and stops with it.

## Start-up

After reset the logic holds div_rst for 16 reference cycles and then releases it. It drives band from START_BAND (0 after reset), the DAC at mid code (512), every trim at 0 and prop_en low. To train the lane:

1. Keep the line idle (no transitions), as a link partner does during start-up.
2. Write START_BAND if the ring must start from a band other than 0.
3. Write 1 to CONTROL.train.
4. Switch the line to PRBS7 data once STATUS.trim done is set, and wait for STATUS.state to read TRACK (5), with STATUS.locked set.

The sequencer then steps through these states, which STATUS.state reports. Each time-out counts reference cycles from the entry into its state, and the training limit below can end a state sooner.

| state | code | what happens | line | time-out | when the time-out fires |
|---|---|---|---|---|---|
| RESET | 0 | divider reset for 16 cycles, then wait for CONTROL.train | any | none | |
| TRIM | 1 | one window of 64 words with every trim at +40 codes and one at −40 codes, then a binary search of each sampler's trim for a ones density of one half, in windows of 64 words | idle | 1024 (8.2 µs) | FAIL, cause 1 |
| BAND | 2 | binary band search at mid DAC in windows of 32 cycles, then one more window to keep the nearer of the two bands that bracket the target | any | 512 (4.1 µs) | FAIL, cause 2 |
| DAC | 3 | binary DAC search in windows of 128 cycles, the last two of 512, and at most one more after a band step | any | 4608 (36.9 µs) | FAIL, cause 3 |
| LOCK | 4 | prop_en and the integral path on, wait for 256 error-free PRBS words | PRBS7 | 2048 (16.4 µs) | FAIL, cause 5 |
| TRACK | 5 | the integral path follows the ring, ERRORS and BITS count | PRBS7 | none | |
| SCAN | 6 | beat scan of one sampler, then back to TRACK | 1010 | 16383 (131 µs) | back to TRACK with STATUS.scan timed out set |
| FAIL | 7 | codes held, prop_en low | | none | |

The target is eight clk_1g cycles per reference cycle, so a window of W reference cycles counts 8W clk_1g cycles when the ring runs at 4 GHz. Every change of band or DAC code is followed by 13 reference cycles (104 ns) of settling. A DAC search that ends at code 0 steps to the next slower band and searches again, and one that ends at the top code steps to the next faster band. If the search after that step ends at either end again, or a search ends at code 0 in band 7 or at the top code in band 0, the sequencer fails with cause 4. The DAC time-out runs on across the step.

Training ends, locked or in FAIL, within 40 µs of the release of reset on every path. One DAC search takes 2188 reference cycles (17.5 µs), so a path with a band step locks after about 39 µs and the sequencer makes one step only. The sequencer also counts reference cycles from the end of RESET through TRIM, BAND, DAC and LOCK, and at 4960 cycles (39.68 µs) it fails with the time-out cause of the state it is in. In the logic bench (RTL around the model, typical parameter set, commit c82a21b) lock came 21.17 to 21.60 µs after the release of reset from the eight start bands, 39.10 µs after a band step, and the slowest FAIL, at the training limit, at 39.85 µs.

| cause | name | meaning |
|---|---|---|
| 0 | none | |
| 1 | trim time-out | the trim search did not finish, for example because clk_1g stopped |
| 2 | band time-out | the band search did not finish |
| 3 | DAC time-out | the DAC searches did not finish |
| 4 | no band reaches the target | a DAC search ended at code 0 in band 7, at the top code in band 0, or at an end after a band step |
| 5 | lock time-out | no 256 error-free PRBS words within the LOCK time-out |
| 6 | data on the line | a sampler's decisions changed with every trim at +40 codes and again at −40 codes, so the trim search did not run and the trims were kept |

Causes 1, 2, 3 and 5 are also given when the training limit runs out in TRIM, BAND, DAC or LOCK. FAIL holds the codes. To leave it, write CONTROL.restart, or clear CONTROL.train, and the sequencer returns to RESET. The training trace among the plots shows one acquisition on the model, with the time that each state takes.

### Tracking

In TRACK the integral path sums the Alexander votes of every word (UPk = Dk ⊕ Ek, DNk = Ek ⊕ Dk+1) and moves the DAC one code up when the sum reaches +128 and one code down at −128. The proportional path adds about 0.1 % of frequency a net vote through prop_en. The DAC code saturates at 0 and at the top code, and STATUS.drift is set while the code sits at either end with the integral path on. A drift flag means that the ring has drifted beyond the DAC's reach in its band, and you must train the lane again (CONTROL.restart). The sequencer never returns from TRACK to BAND by itself.

### Retraining

The trims are found once after reset, on the idle line. A restart (CONTROL written with bits 0 and 1) from TRACK or FAIL keeps them: the sequencer passes through RESET for 16 cycles of divider reset and goes straight to BAND, so the link partner may go on sending data. In the logic bench a restart with PRBS7 on the line locked 19.7 µs later with every trim unchanged. To trim again, keep the line idle and write CONTROL with bits 0 and 4. The trim search first holds every trim at +40 codes and then at −40 codes, about ±52 mV at tt, and if some sampler's decisions change at both, the line carries data. The sequencer then fails with cause 6 about 0.5 µs after the request and keeps the last good trims. A trim search that times out or that a restart abandons also keeps them. Until one trim search has finished after reset, every start of training runs TRIM.

| request | line | result |
|---|---|---|
| CONTROL bits 0 and 1 | any | RESET, BAND, DAC, LOCK, TRACK, trims kept |
| CONTROL bits 0 and 4 | idle | RESET, TRIM, BAND, DAC, LOCK, TRACK, new trims (at most one code from the kept ones in the logic bench) |
| CONTROL bits 0 and 4 | data | RESET, TRIM, FAIL with cause 6, trims kept |

The PRBS checker is self-synchronising (x^7 + x^6 + 1). ERRORS counts the checker's flags, so a single wrong bit counts three. ERRORS and BITS start from zero when TRACK is entered, and writing CONTROL bit 3 clears them.

### Eye scan

The scan measures one sampler's setup plus hold in the lane by the beat method. It runs from TRACK, and the link partner must send the 1010 clock pattern while STATUS.state reads SCAN. To run it:

1. Write SCAN_CONFIG with the sampler and the DAC offset.
2. Write CONTROL with bits 0 and 2 set.
3. Wait for STATUS.state to return to TRACK and STATUS bit 13 to clear, then read SETUP_HOLD and the scan registers.

The sequencer sets prop_en low, freezes the integral path and moves the DAC by the offset, raised to four codes if it is smaller. The ring then beats against the data, and once a beat a data edge passes the sampler's instant. Over 256 beats the scan counts the beat period T and the decision changes N, in 4 GHz cycles on clk_word, and takes the error window as Δt = 2N − 1 cycles a beat. The logic reports

setup plus hold = 62.5 ps × Δt / T,

which needs neither the reference nor the data rate, so a data rate 300 ppm off the reference does not enter the result. The scan then searches the trim of the sampler under test for the codes at which it still resolves the pattern (SCAN_TRIM_LOW and SCAN_TRIM_HIGH). The sequencer restores the DAC code, prop_en and the integral path and returns to TRACK.

The default offset is four codes, the least that the sequencer accepts. The DAC's step is 0.042 % at tt (row ring_dac_lsb, schematic, CI run of commit 2d7a616), so four codes move the ring by about 0.17 %. The beat is then about 150 cycles (37 ns), and an aperture of 1 ps spans about 2.4 cycles. The scan cannot resolve less than one cycle of slip, and random jitter and noise widen the window beyond the sampler's own aperture.

## Registers

Every register is 16 bits and is read one clk_ref cycle after its address. Command bits read as 0, values wider than 16 bits are split into a low and a high register, and any other address reads 0. The fields that come from the clk_word domain (DAC, the trims, STATUS bits 6 to 11, ERRORS, BITS and the scan results) reach the registers as one coherent snapshot, so they read 0 until the first snapshot has crossed, which needs clk_1g running.

| address | name | fields | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 train, 1 restart, 2 start the eye scan, 3 clear ERRORS and BITS, 4 restart with a new trim | rw (bits 1 to 4 are commands) | 0x0000 | training runs while train is 1; restart returns the sequencer to RESET and then to BAND with the trims kept; bit 4 returns it to RESET and then to TRIM |
| 0x01 | START_BAND | [2:0] band | rw | 0x0000 | band driven before training |
| 0x02 | SCAN_CONFIG | [2:0] sampler (0 to 7: d0 d1 d2 d3 e0 e1 e2 e3), [15:8] DAC offset in codes, signed | rw | 0x0400 | sampler and DAC offset of the eye scan |
| 0x03 | STATUS | [2:0] state, [5:3] FAIL cause, 6 locked, 7 drift, 8 trim done (cleared when a trim search starts), 9 scan busy, 10 scan done, 11 scan valid, 12 scan timed out, 13 setup plus hold being computed | r | 0x0000 | sequencer and loop status |
| 0x04 | BAND | [2:0] band | r | 0x0000 | band driven now |
| 0x05 | DAC | [N−1:0] code | r | 0x0000, then 0x0200 | DAC code driven now |
| 0x06 | ACQUISITION | [15:0] | r | 0x0000 | reference cycles from the release of reset (or a restart) to lock, saturating at 0xFFFF |
| 0x07 | CLOCK_COUNT | [15:0] | r | 0x0000 | clk_1g cycles counted in the last search window |
| 0x08 to 0x0F | TRIM_D0 to TRIM_E3 | [15:0] code, sign-extended | r | 0x0000 | trim codes found by the search |
| 0x10, 0x11 | ERRORS | low and high 16 bits | r | 0x0000 | PRBS checker flags since TRACK, saturating |
| 0x12, 0x13 | BITS | low and high 16 bits | r | 0x0000 | bits checked since TRACK |
| 0x14, 0x15 | SCAN_WINDOW | low and high 16 bits | r | 0x0000 | error window summed over the scan's beats, in 4 GHz cycles |
| 0x16, 0x17 | SCAN_PERIOD | low and high 16 bits | r | 0x0000 | beat period summed over the scan's beats, in 4 GHz cycles |
| 0x18 | SCAN_ERRORS | [15:0] | r | 0x0000 | decision changes counted over the scan's beats |
| 0x19 | SETUP_HOLD | [15:0] | r | 0x0000 | setup plus hold in units of 1/256 ps |
| 0x1A | SCAN_TRIM_LOW | [15:0] code, sign-extended | r | 0x0000 | lowest trim code at which the sampler under test still resolves the pattern |
| 0x1B | SCAN_TRIM_HIGH | [15:0] code, sign-extended | r | 0x0000 | highest such code |

CONTROL reads back only its train bit. STATUS.state and the FAIL cause come straight from the sequencer on clk_ref.

## Electrical characteristics

The last sign-off, `signoff run signoff/revolvingphase.toml --release` on a clean clone of commit 77f5107, ended in SIGNOFF PASS. The tables below come from the CI run of commit 4a86181 on a clean clone, whose margin carries the ring's own walk, the measured latency, both unit steps and the hysteresis. In that run 815 unit tests passed, all four planted faults were caught, and 45 of the 49 items of the specification and the project passed. The ring's three pushing rows were missed and stood as open items, and the DAC span rule was missed at ss_cold (−1.01 %), because the ring's drift now takes in iref at ±5 % and the span the clocking modes' spread. That rule was listed as an open item after the run (commit a114203), so the run ended in SIGNOFF FAIL, and the whole CI has not been run since. A swing reference that meets the span with 11.6 to 13.8 % to spare and cuts the pushing to about a sixth was built and taken out again, because the seeded lane stopped at ff_cold with it (design note "Ring supply pushing").

The table holds every row of the specification at every corner it is held at, then the project's own rows, then the figures that are reported without a limit. Each figure says where it comes from:

- schematic: ngspice on the xschem leaf cells and the SPICE levels above them, with ideal resistors and capacitors at the corner's spread, 0.15 fF on every local net and the estimated global wire loads;
- model: the bit-by-bit lane model, built at the corner from that corner's block simulations, with the logic in Icarus around it where the row says so;
- RTL: the logic in Icarus under cocotb around the model;
- bench model: the project's own RLGC channel, which no corner moves;
- layout: the logic routed by the flow (no analog block is drawn).

The corners are tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C), ss_cold (0.665 V, −40 °C) and ff_cold (0.735 V, −40 °C), with resistors and capacitors 15 % high on the slow corners and 15 % low on the fast one. A condition after the corner (wire_scale 2, or a changed supply, temperature or passive spread) is the row's own. The whole lane carries one mismatch seed (seed 1, 20 mV for one fin over the square root of the fin count) and one PRBS7 period after a short 1010 preamble, so its error count proves no low error rate, and its bit count is given with it. ngspice adds no noise. A rate from the model is an estimate, with the 0.5 ps rms random jitter, ±300 ppm and front-end noise that it assumes.

A point that the run did not reach is written as "not run in this run", and its reason is among the open items. `make datasheet` writes this table, the open items, the bench cost and the README's results table from one signoff run folder, so the two documents agree.

<!-- begin: generated by tools/datasheet.py (characteristics); do not edit -->

Every figure below comes from one run (CI run of commit 4a86181). Points: 118 met, 13 missed, 12 reported, 7 stretch met.

| row | what it measures | corner and conditions | limit | figure | status | source | run |
|---|---|---|---|---|---|---|---|
| channel_loss | differential loss of the channel at 8 GHz with 150 fF of pad and ESD at each end | tt: tt, 0.7 V, 25 °C | 14 to 14.5 dB | 14.25 dB | met | bench model | CI run of commit 4a86181 |
| prbs_typical | PRBS7 errors at 16 Gb/s through the channel, whole lane | tt: tt, 0.7 V, 25 °C | at most 0 bits | 0 bits | met | schematic | CI run of commit 4a86181 |
| prbs_typical_bits | bits compared against those sent, whole lane | tt: tt, 0.7 V, 25 °C | at least 127 bits | 145 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners | PRBS7 errors at 16 Gb/s through the channel, whole lane | tt: tt, 0.7 V, 25 °C | at most 0 bits | 0 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners | PRBS7 errors at 16 Gb/s through the channel, whole lane | ss_hot: ss, 0.665 V, 125 °C | at most 0 bits | 0 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners | PRBS7 errors at 16 Gb/s through the channel, whole lane | ss_cold: ss, 0.665 V, −40 °C | at most 0 bits | 0 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners | PRBS7 errors at 16 Gb/s through the channel, whole lane | ff_cold: ff, 0.735 V, −40 °C | at most 0 bits | 0 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners_bits | bits compared against those sent, whole lane | tt: tt, 0.7 V, 25 °C | at least 127 bits | 145 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners_bits | bits compared against those sent, whole lane | ss_hot: ss, 0.665 V, 125 °C | at least 127 bits | 140 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners_bits | bits compared against those sent, whole lane | ss_cold: ss, 0.665 V, −40 °C | at least 127 bits | 143 bits | met | schematic | CI run of commit 4a86181 |
| prbs_corners_bits | bits compared against those sent, whole lane | ff_cold: ff, 0.735 V, −40 °C | at least 127 bits | 145 bits | met | schematic | CI run of commit 4a86181 |
| eye_height | differential eye height at the sampler inputs, whole lane | ss_hot: ss, 0.665 V, 125 °C | at least 50 mV | 227.4 mV | met | schematic | CI run of commit 4a86181 |
| eye_height | differential eye height at the sampler inputs, whole lane | ss_cold: ss, 0.665 V, −40 °C | at least 50 mV | 298.4 mV | met | schematic | CI run of commit 4a86181 |
| eye_width | eye width at the sampler inputs, whole lane | ss_hot: ss, 0.665 V, 125 °C | at least 0.4 UI | 0.8443 UI | met | schematic | CI run of commit 4a86181 |
| eye_width | eye width at the sampler inputs, whole lane | ss_cold: ss, 0.665 V, −40 °C | at least 0.4 UI | 0.8603 UI | met | schematic | CI run of commit 4a86181 |
| eye_height_wired | eye height at the sampler inputs with doubled wire loads, layout estimate | ss_hot: ss, 0.665 V, 125 °C, wire_scale 2 | at least 50 mV | 226.8 mV | met | schematic | CI run of commit 4a86181 |
| eye_height_wired | eye height at the sampler inputs with doubled wire loads, layout estimate | ss_cold: ss, 0.665 V, −40 °C, wire_scale 2 | at least 50 mV | 297.9 mV | met | schematic | CI run of commit 4a86181 |
| eye_width_wired | eye width at the sampler inputs with doubled wire loads, layout estimate | ss_hot: ss, 0.665 V, 125 °C, wire_scale 2 | at least 0.4 UI | 0.8443 UI | met | schematic | CI run of commit 4a86181 |
| eye_width_wired | eye width at the sampler inputs with doubled wire loads, layout estimate | ss_cold: ss, 0.665 V, −40 °C, wire_scale 2 | at least 0.4 UI | 0.8603 UI | met | schematic | CI run of commit 4a86181 |
| energy | supply energy of all analog blocks over the PRBS window, whole lane | tt: tt, 0.7 V, 25 °C | at most 2.5 pJ/bit | 0.8651 pJ/bit | met | schematic | CI run of commit 4a86181 |
| model_eye_height | model against transistors, eye height at the sampler inputs | tt: tt, 0.7 V, 25 °C | at most 20 % | 2.25 % | met | schematic | CI run of commit 4a86181 |
| model_eye_height | model against transistors, eye height at the sampler inputs | ss_hot: ss, 0.665 V, 125 °C | at most 20 % | 0.75 % | met | schematic | CI run of commit 4a86181 |
| model_eye_height | model against transistors, eye height at the sampler inputs | ss_cold: ss, 0.665 V, −40 °C | at most 20 % | 3.97 % | met | schematic | CI run of commit 4a86181 |
| model_eye_height | model against transistors, eye height at the sampler inputs | ff_cold: ff, 0.735 V, −40 °C | at most 20 % | 10.54 % | met | schematic | CI run of commit 4a86181 |
| model_eye_width | model against transistors, eye width at the sampler inputs | tt: tt, 0.7 V, 25 °C | at most 20 % | 8.21 % | met | schematic | CI run of commit 4a86181 |
| model_eye_width | model against transistors, eye width at the sampler inputs | ss_hot: ss, 0.665 V, 125 °C | at most 20 % | 8.06 % | met | schematic | CI run of commit 4a86181 |
| model_eye_width | model against transistors, eye width at the sampler inputs | ss_cold: ss, 0.665 V, −40 °C | at most 20 % | 4.19 % | met | schematic | CI run of commit 4a86181 |
| model_eye_width | model against transistors, eye width at the sampler inputs | ff_cold: ff, 0.735 V, −40 °C | at most 20 % | 8.21 % | met | schematic | CI run of commit 4a86181 |
| setup_hold | setup plus hold by the beat method, fCK 4 GHz, delta f 4 MHz, 100 mVppd | ss_hot: ss, 0.665 V, 125 °C | at most 10 ps | 1 ps | met | schematic | CI run of commit 4a86181 |
| setup_hold | setup plus hold by the beat method, fCK 4 GHz, delta f 4 MHz, 100 mVppd | ss_cold: ss, 0.665 V, −40 °C | at most 10 ps | 0 ps | met | schematic | CI run of commit 4a86181 |
| setup_hold_wired | setup plus hold with doubled wire loads, layout estimate | ss_hot: ss, 0.665 V, 125 °C, wire_scale 2 | at most 10 ps | 1 ps | met | schematic | CI run of commit 4a86181 |
| setup_hold_wired | setup plus hold with doubled wire loads, layout estimate | ss_cold: ss, 0.665 V, −40 °C, wire_scale 2 | at most 10 ps | 0 ps | met | schematic | CI run of commit 4a86181 |
| offset_trimmed | worst sampler offset after trim over the fixed-seed run | tt: tt, 0.7 V, 25 °C | at most 12 mV | 2.59 mV | met | schematic | CI run of commit 4a86181 |
| offset_trimmed | worst sampler offset after trim over the fixed-seed run | ss_hot: ss, 0.665 V, 125 °C | at most 12 mV | 2.79 mV | met | schematic | CI run of commit 4a86181 |
| offset_trimmed | worst sampler offset after trim over the fixed-seed run | ss_cold: ss, 0.665 V, −40 °C | at most 12 mV | 2.19 mV | met | schematic | CI run of commit 4a86181 |
| offset_trimmed | worst sampler offset after trim over the fixed-seed run | ff_cold: ff, 0.735 V, −40 °C | at most 12 mV | 4.58 mV | met | schematic | CI run of commit 4a86181 |
| ring_low | lowest frequency that the bands reach | tt: tt, 0.7 V, 25 °C | at most 3.6 GHz | 2.886 GHz | met | schematic | CI run of commit 4a86181 |
| ring_low | lowest frequency that the bands reach | ss_hot: ss, 0.665 V, 125 °C | at most 3.6 GHz | 2.778 GHz | met | schematic | CI run of commit 4a86181 |
| ring_low | lowest frequency that the bands reach | ss_cold: ss, 0.665 V, −40 °C | at most 3.6 GHz | 2.902 GHz | met | schematic | CI run of commit 4a86181 |
| ring_low | lowest frequency that the bands reach | ff_cold: ff, 0.735 V, −40 °C | at most 3.6 GHz | 3.044 GHz | met | schematic | CI run of commit 4a86181 |
| ring_high | highest frequency that the bands reach | tt: tt, 0.7 V, 25 °C | at least 4.4 GHz | 5.331 GHz | met | schematic | CI run of commit 4a86181 |
| ring_high | highest frequency that the bands reach | ss_hot: ss, 0.665 V, 125 °C | at least 4.4 GHz | 5.297 GHz | met | schematic | CI run of commit 4a86181 |
| ring_high | highest frequency that the bands reach | ss_cold: ss, 0.665 V, −40 °C | at least 4.4 GHz | 5.896 GHz | met | schematic | CI run of commit 4a86181 |
| ring_high | highest frequency that the bands reach | ff_cold: ff, 0.735 V, −40 °C | at least 4.4 GHz | 5.144 GHz | met | schematic | CI run of commit 4a86181 |
| ring_overlap | smallest overlap between bands adjacent in frequency | tt: tt, 0.7 V, 25 °C | at least 1 MHz | 1160 MHz | met | schematic | CI run of commit 4a86181 |
| ring_overlap | smallest overlap between bands adjacent in frequency | ss_hot: ss, 0.665 V, 125 °C | at least 1 MHz | 1188 MHz | met | schematic | CI run of commit 4a86181 |
| ring_overlap | smallest overlap between bands adjacent in frequency | ss_cold: ss, 0.665 V, −40 °C | at least 1 MHz | 1476 MHz | met | schematic | CI run of commit 4a86181 |
| ring_overlap | smallest overlap between bands adjacent in frequency | ff_cold: ff, 0.735 V, −40 °C | at least 1 MHz | 983.2 MHz | met | schematic | CI run of commit 4a86181 |
| acquisition | acquisition from any band with +-300 ppm offset, the logic around the model | tt: tt, 0.7 V, 25 °C | at most 40 us | 21.61 us | met | model | CI run of commit 4a86181 |
| acquisition | acquisition from any band with +-300 ppm offset, the logic around the model | ss_hot: ss, 0.665 V, 125 °C | at most 40 us | 21.68 us | met | model | CI run of commit 4a86181 |
| acquisition | acquisition from any band with +-300 ppm offset, the logic around the model | ss_cold: ss, 0.665 V, −40 °C | at most 40 us | 21.56 us | met | model | CI run of commit 4a86181 |
| acquisition | acquisition from any band with +-300 ppm offset, the logic around the model | ff_cold: ff, 0.735 V, −40 °C | at most 40 us | 21.61 us | met | model | CI run of commit 4a86181 |
| timing_margin | eye width at an estimated 1e-12 less the sampler aperture, +-300 ppm, 0.5 ps rms random jitter | tt: tt, 0.7 V, 25 °C | at least 0.1 UI | 0.5598 UI | met | model | CI run of commit 4a86181 |
| timing_margin | eye width at an estimated 1e-12 less the sampler aperture, +-300 ppm, 0.5 ps rms random jitter | ss_hot: ss, 0.665 V, 125 °C | at least 0.1 UI | 0.4479 UI | met | model | CI run of commit 4a86181 |
| timing_margin | eye width at an estimated 1e-12 less the sampler aperture, +-300 ppm, 0.5 ps rms random jitter | ss_cold: ss, 0.665 V, −40 °C | at least 0.1 UI | 0.5642 UI | met | model | CI run of commit 4a86181 |
| timing_margin | eye width at an estimated 1e-12 less the sampler aperture, +-300 ppm, 0.5 ps rms random jitter | ff_cold: ff, 0.735 V, −40 °C | at least 0.1 UI | 0.3799 UI | met | model | CI run of commit 4a86181 |
| timing_margin_wired | timing margin from block benches with doubled wire loads | tt: tt, 0.7 V, 25 °C, wire_scale 2 | at least 0.1 UI | 0.5362 UI | met | model | CI run of commit 4a86181 |
| timing_margin_wired | timing margin from block benches with doubled wire loads | ss_hot: ss, 0.665 V, 125 °C, wire_scale 2 | at least 0.1 UI | 0.4481 UI | met | model | CI run of commit 4a86181 |
| timing_margin_wired | timing margin from block benches with doubled wire loads | ss_cold: ss, 0.665 V, −40 °C, wire_scale 2 | at least 0.1 UI | 0.5522 UI | met | model | CI run of commit 4a86181 |
| timing_margin_wired | timing margin from block benches with doubled wire loads | ff_cold: ff, 0.735 V, −40 °C, wire_scale 2 | at least 0.1 UI | 0.4521 UI | met | model | CI run of commit 4a86181 |
| logic_bench | failed cases of the self-checking bench that closes the loops around the model | tt: tt, 0.7 V, 25 °C | at most 0 cases | 0 cases | met | RTL | CI run of commit 4a86181 |
| logic_cases | cases run: every start band at +300 and -300 ppm, a band that cannot lock, and the reset test | tt: tt, 0.7 V, 25 °C | at least 18 cases | 50 cases | met | RTL | CI run of commit 4a86181 |
| logic_reset | output bits that are unknown after reset in Icarus | tt: tt, 0.7 V, 25 °C | at most 0 bits | 0 bits | met | RTL | CI run of commit 4a86181 |
| flow_setup_slack | worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | tt: tt, 0.7 V, 25 °C | at least 0 ns | 0.119 ns | met | layout | CI run of commit 4a86181 |
| flow_hold_slack | worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | tt: tt, 0.7 V, 25 °C | at least 0 ns | 0.0224 ns | met | layout | CI run of commit 4a86181 |
| flow_violations | router violations of the routed logic | tt: tt, 0.7 V, 25 °C | at most 0 markers | 0 markers | met | layout | CI run of commit 4a86181 |
| flow_derate | on-chip derate applied in the timing of the routed logic | tt: tt, 0.7 V, 25 °C | at least 5 % | 5 % | met | layout | CI run of commit 4a86181 |
| flow_period_bit | period timed for the 1 GHz demultiplexer clock | tt: tt, 0.7 V, 25 °C | at most 1 ns | 0.5785 ns | met | layout | CI run of commit 4a86181 |
| flow_period_word | period timed for the 500 MHz word clock | tt: tt, 0.7 V, 25 °C | at most 2 ns | 1.157 ns | met | layout | CI run of commit 4a86181 |
| setup_hold_stretch | setup plus hold by the beat method at 100 mVppd | ss_hot: ss, 0.665 V, 125 °C | at most 6 ps | 1 ps | stretch, met | schematic | CI run of commit 4a86181 |
| setup_hold_stretch | setup plus hold by the beat method at 100 mVppd | ss_cold: ss, 0.665 V, −40 °C | at most 6 ps | 0 ps | stretch, met | schematic | CI run of commit 4a86181 |
| channel17_loss | loss at 8 GHz of the longer channel, pads included | tt: tt, 0.7 V, 25 °C | 17 to 17.5 dB | 17.25 dB | stretch, met | bench model | CI run of commit 4a86181 |
| prbs_17db | PRBS7 errors at 16 Gb/s through the 17 dB channel, whole lane | tt: tt, 0.7 V, 25 °C | at most 0 bits | 0 bits | stretch, met | schematic | CI run of commit 4a86181 |
| prbs_17db_bits | bits compared through the 17 dB channel, whole lane | tt: tt, 0.7 V, 25 °C | at least 127 bits | 138 bits | stretch, met | schematic | CI run of commit 4a86181 |
| backend_pd_hold | hold slack at the phase detector's registers against their own hold time, 4 GHz | tt: tt, 0.7 V, 25 °C | at least 20 ps (project's) | 40.9 ps | met | schematic | CI run of commit 4a86181 |
| backend_pd_hold | hold slack at the phase detector's registers against their own hold time, 4 GHz | ss_hot: ss, 0.665 V, 125 °C | at least 20 ps (project's) | 63.2 ps | met | schematic | CI run of commit 4a86181 |
| backend_pd_hold | hold slack at the phase detector's registers against their own hold time, 4 GHz | ss_cold: ss, 0.665 V, −40 °C | at least 20 ps (project's) | 57.6 ps | met | schematic | CI run of commit 4a86181 |
| backend_pd_hold | hold slack at the phase detector's registers against their own hold time, 4 GHz | ff_cold: ff, 0.735 V, −40 °C | at least 20 ps (project's) | 27.1 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_setup | worst setup slack over every retiming edge of the aligner, phase detector, divider and demultiplexers, 4 GHz, sampler outputs 40 to 60 ps after their phases | tt: tt, 0.7 V, 25 °C | at least 20 ps (project's) | 59.4 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_setup | worst setup slack over every retiming edge of the aligner, phase detector, divider and demultiplexers, 4 GHz, sampler outputs 40 to 60 ps after their phases | ss_hot: ss, 0.665 V, 125 °C | at least 20 ps (project's) | 68.1 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_setup | worst setup slack over every retiming edge of the aligner, phase detector, divider and demultiplexers, 4 GHz, sampler outputs 40 to 60 ps after their phases | ss_cold: ss, 0.665 V, −40 °C | at least 20 ps (project's) | 56.1 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_setup | worst setup slack over every retiming edge of the aligner, phase detector, divider and demultiplexers, 4 GHz, sampler outputs 40 to 60 ps after their phases | ff_cold: ff, 0.735 V, −40 °C | at least 20 ps (project's) | 56.4 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_hold | worst hold slack over the same edges | tt: tt, 0.7 V, 25 °C | at least 20 ps (project's) | 40.9 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_hold | worst hold slack over the same edges | ss_hot: ss, 0.665 V, 125 °C | at least 20 ps (project's) | 36.1 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_hold | worst hold slack over the same edges | ss_cold: ss, 0.665 V, −40 °C | at least 20 ps (project's) | 51.4 ps | met | schematic | CI run of commit 4a86181 |
| backend_retime_hold | worst hold slack over the same edges | ff_cold: ff, 0.735 V, −40 °C | at least 20 ps (project's) | 27.1 ps | met | schematic | CI run of commit 4a86181 |
| backend_words | demultiplexed bits and clk1g periods wrong at 4 GHz against the bits sent | tt: tt, 0.7 V, 25 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_words | demultiplexed bits and clk1g periods wrong at 4 GHz against the bits sent | ss_hot: ss, 0.665 V, 125 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_words | demultiplexed bits and clk1g periods wrong at 4 GHz against the bits sent | ss_cold: ss, 0.665 V, −40 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_words | demultiplexed bits and clk1g periods wrong at 4 GHz against the bits sent | ff_cold: ff, 0.735 V, −40 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_top_clock | highest clock, from the larger of 6.0 GHz and the corner's fastest ring code plus 3 % downwards, at which the divider divides by four and the demultiplexers deliver their inputs | tt: tt, 0.7 V, 25 °C | at least 6 GHz (project's) | 6 GHz | met | schematic | CI run of commit 4a86181 |
| backend_top_clock | highest clock, from the larger of 6.0 GHz and the corner's fastest ring code plus 3 % downwards, at which the divider divides by four and the demultiplexers deliver their inputs | ss_hot: ss, 0.665 V, 125 °C | at least 6 GHz (project's) | 6 GHz | met | schematic | CI run of commit 4a86181 |
| backend_top_clock | highest clock, from the larger of 6.0 GHz and the corner's fastest ring code plus 3 % downwards, at which the divider divides by four and the demultiplexers deliver their inputs | ss_cold: ss, 0.665 V, −40 °C | at least 6 GHz (project's) | 6.1 GHz | met | schematic | CI run of commit 4a86181 |
| backend_top_clock | highest clock, from the larger of 6.0 GHz and the corner's fastest ring code plus 3 % downwards, at which the divider divides by four and the demultiplexers deliver their inputs | ff_cold: ff, 0.735 V, −40 °C | at least 6 GHz (project's) | 6 GHz | met | schematic | CI run of commit 4a86181 |
| backend_top_clock_errors | demultiplexed bits and clk1g periods wrong at the larger of 6.0 GHz and the corner's fastest ring code plus 3 % | tt: tt, 0.7 V, 25 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_top_clock_errors | demultiplexed bits and clk1g periods wrong at the larger of 6.0 GHz and the corner's fastest ring code plus 3 % | ss_hot: ss, 0.665 V, 125 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_top_clock_errors | demultiplexed bits and clk1g periods wrong at the larger of 6.0 GHz and the corner's fastest ring code plus 3 % | ss_cold: ss, 0.665 V, −40 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_top_clock_errors | demultiplexed bits and clk1g periods wrong at the larger of 6.0 GHz and the corner's fastest ring code plus 3 % | ff_cold: ff, 0.735 V, −40 °C | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| backend_top_clock_fast_passives | demultiplexed bits and clk1g periods wrong at the corner's fastest ring code plus 3 %, with resistors and capacitors 15 % low on ss_hot transistors | ss_hot: ss, 0.665 V, 125 °C, cap_scale 0.85, res_scale 0.85 | at most 0 bits (project's) | 0 bits | met | schematic | CI run of commit 4a86181 |
| offset_temperature | worst sampler offset read at one temperature end with the trim codes found at the other | tt: tt, 0.7 V, 25 °C | at most 12 mV (project's) | 4.23 mV | met | schematic | CI run of commit 4a86181 |
| offset_temperature | worst sampler offset read at one temperature end with the trim codes found at the other | ss_hot: ss, 0.665 V, 125 °C | at most 12 mV (project's) | 3.71 mV | met | schematic | CI run of commit 4a86181 |
| offset_temperature | worst sampler offset read at one temperature end with the trim codes found at the other | ss_cold: ss, 0.665 V, −40 °C | at most 12 mV (project's) | 3.85 mV | met | schematic | CI run of commit 4a86181 |
| offset_temperature | worst sampler offset read at one temperature end with the trim codes found at the other | ff_cold: ff, 0.735 V, −40 °C | at most 12 mV (project's) | 5.7 mV | met | schematic | CI run of commit 4a86181 |
| ring_activity | ring frequency with the samplers on a 16 Gb/s 1010 through the front end against DC data, same codes | tt: tt, 0.7 V, 25 °C | at most 0.05 % (project's) | 0.0078 % | met | schematic | CI run of commit 4a86181 |
| ring_activity | ring frequency with the samplers on a 16 Gb/s 1010 through the front end against DC data, same codes | ss_hot: ss, 0.665 V, 125 °C | at most 0.05 % (project's) | 0.0012 % | met | schematic | CI run of commit 4a86181 |
| ring_activity | ring frequency with the samplers on a 16 Gb/s 1010 through the front end against DC data, same codes | ss_cold: ss, 0.665 V, −40 °C | at most 0.05 % (project's) | 0.0026 % | met | schematic | CI run of commit 4a86181 |
| ring_activity | ring frequency with the samplers on a 16 Gb/s 1010 through the front end against DC data, same codes | ff_cold: ff, 0.735 V, −40 °C | at most 0.05 % (project's) | 0.0152 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_span | narrowest band's DAC span less one band step, twice the drift from -40 to 125 C, 0.665 to 0.735 V and iref 47.5 to 52.5 uA, 0.8 % of count error and the clocking modes' spread of 0.53 % | tt: tt, 0.7 V, 25 °C | at least 0 % (project's) | 7.947 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_span | narrowest band's DAC span less one band step, twice the drift from -40 to 125 C, 0.665 to 0.735 V and iref 47.5 to 52.5 uA, 0.8 % of count error and the clocking modes' spread of 0.53 % | ss_hot: ss, 0.665 V, 125 °C | at least 0 % (project's) | 4.426 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_span | narrowest band's DAC span less one band step, twice the drift from -40 to 125 C, 0.665 to 0.735 V and iref 47.5 to 52.5 uA, 0.8 % of count error and the clocking modes' spread of 0.53 % | ss_cold: ss, 0.665 V, −40 °C | at least 0 % (project's) | -1.01 % | missed | schematic | CI run of commit 4a86181 |
| ring_dac_span | narrowest band's DAC span less one band step, twice the drift from -40 to 125 C, 0.665 to 0.735 V and iref 47.5 to 52.5 uA, 0.8 % of count error and the clocking modes' spread of 0.53 % | ff_cold: ff, 0.735 V, −40 °C | at least 0 % (project's) | 0.829 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_lsb | largest mean frequency step of one DAC code over the bands | tt: tt, 0.7 V, 25 °C | at most 0.06 % (project's) | 0.0424 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_lsb | largest mean frequency step of one DAC code over the bands | ss_hot: ss, 0.665 V, 125 °C | at most 0.06 % (project's) | 0.0451 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_lsb | largest mean frequency step of one DAC code over the bands | ss_cold: ss, 0.665 V, −40 °C | at most 0.06 % (project's) | 0.0531 % | met | schematic | CI run of commit 4a86181 |
| ring_dac_lsb | largest mean frequency step of one DAC code over the bands | ff_cold: ff, 0.735 V, −40 °C | at most 0.06 % (project's) | 0.0343 % | met | schematic | CI run of commit 4a86181 |
| ring_high_slow_passives | fastest band at its top code with resistors and capacitors 15 % high on ff_cold transistors | ff_cold: ff, 0.735 V, −40 °C, cap_scale 1.15, res_scale 1.15 | at least 4.4 GHz (project's) | 4.594 GHz | met | schematic | CI run of commit 4a86181 |
| ring_pushing | larger frequency slope at band 4 code 512 between the corner's supply and 5 mV either side, at fixed codes | tt: tt, 0.7 V, 25 °C | at most 0.01 %/mV (project's) | 0.1265 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing | larger frequency slope at band 4 code 512 between the corner's supply and 5 mV either side, at fixed codes | ss_hot: ss, 0.665 V, 125 °C | at most 0.01 %/mV (project's) | 0.1096 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing | larger frequency slope at band 4 code 512 between the corner's supply and 5 mV either side, at fixed codes | ss_cold: ss, 0.665 V, −40 °C | at most 0.01 %/mV (project's) | 0.1312 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing | larger frequency slope at band 4 code 512 between the corner's supply and 5 mV either side, at fixed codes | ff_cold: ff, 0.735 V, −40 °C | at most 0.01 %/mV (project's) | 0.1139 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_10mhz | frequency modulation by a 5 mV, 10 MHz sine on every supply at band 4 code 512, read over a whole ripple period | tt: tt, 0.7 V, 25 °C | at most 0.01 %/mV (project's) | 0.1279 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_10mhz | frequency modulation by a 5 mV, 10 MHz sine on every supply at band 4 code 512, read over a whole ripple period | ss_hot: ss, 0.665 V, 125 °C | at most 0.01 %/mV (project's) | 0.1061 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_10mhz | frequency modulation by a 5 mV, 10 MHz sine on every supply at band 4 code 512, read over a whole ripple period | ss_cold: ss, 0.665 V, −40 °C | at most 0.01 %/mV (project's) | 0.1372 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_10mhz | frequency modulation by a 5 mV, 10 MHz sine on every supply at band 4 code 512, read over a whole ripple period | ff_cold: ff, 0.735 V, −40 °C | at most 0.01 %/mV (project's) | 0.1033 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_100mhz | frequency modulation by a 5 mV, 100 MHz sine on every supply at band 4 code 512, read over whole ripple periods | tt: tt, 0.7 V, 25 °C | at most 0.03 %/mV (project's) | 0.1086 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_100mhz | frequency modulation by a 5 mV, 100 MHz sine on every supply at band 4 code 512, read over whole ripple periods | ss_hot: ss, 0.665 V, 125 °C | at most 0.03 %/mV (project's) | 0.0553 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_100mhz | frequency modulation by a 5 mV, 100 MHz sine on every supply at band 4 code 512, read over whole ripple periods | ss_cold: ss, 0.665 V, −40 °C | at most 0.03 %/mV (project's) | 0.1506 %/mV | missed | schematic | CI run of commit 4a86181 |
| ring_pushing_100mhz | frequency modulation by a 5 mV, 100 MHz sine on every supply at band 4 code 512, read over whole ripple periods | ff_cold: ff, 0.735 V, −40 °C | at most 0.03 %/mV (project's) | 0.1106 %/mV | missed | schematic | CI run of commit 4a86181 |
| latch_swing | held master swing at trim code 0, within 10 % of the 0.30 V design swing | tt: tt, 0.7 V, 25 °C | 270 to 330 mV (project's) | 298.7 mV | met | schematic | CI run of commit 4a86181 |
| latch_swing | held master swing at trim code 0, within 10 % of the 0.30 V design swing | ss_hot: ss, 0.665 V, 125 °C | 270 to 330 mV (project's) | 288 mV | met | schematic | CI run of commit 4a86181 |
| latch_swing | held master swing at trim code 0, within 10 % of the 0.30 V design swing | ss_cold: ss, 0.665 V, −40 °C | 270 to 330 mV (project's) | 284.4 mV | met | schematic | CI run of commit 4a86181 |
| latch_swing | held master swing at trim code 0, within 10 % of the 0.30 V design swing | ff_cold: ff, 0.735 V, −40 °C | 270 to 330 mV (project's) | 310.7 mV | met | schematic | CI run of commit 4a86181 |
| latch_race_fast_passives | decisions changed after the falling clock crossing in both 600 mVppd race sweeps, with resistors and capacitors 15 % low on ss_hot transistors | ss_hot: ss, 0.665 V, 125 °C, cap_scale 0.85, res_scale 0.85 | at most 0 decisions (project's) | 0 decisions | met | schematic | CI run of commit 4a86181 |
| latch_swing_fast_hot_low | held master swing at trim code 0 on ff_cold transistors at 125 C and 0.665 V | ff_cold: ff, 0.665 V, 125 °C | 270 to 330 mV (project's) | 277.5 mV | met | schematic | CI run of commit 4a86181 |
| setup_hold_noise | setup plus hold by the beat method with the master's own input noise, fCK 4 GHz, delta f 0.8 MHz, 100 mVppd, span of slip with a wrong decision over two beats | ss_hot: ss, 0.665 V, 125 °C | at most 10 ps (project's) | 2.2 ps | met | schematic | CI run of commit 4a86181 |
| setup_hold_noise | setup plus hold by the beat method with the master's own input noise, fCK 4 GHz, delta f 0.8 MHz, 100 mVppd, span of slip with a wrong decision over two beats | ss_cold: ss, 0.665 V, −40 °C | at most 10 ps (project's) | 0.6 ps | met | schematic | CI run of commit 4a86181 |
| setup_hold_noise_stretch | setup plus hold by the beat method with the master's own input noise | ss_hot: ss, 0.665 V, 125 °C | at most 4 ps (project's) | 2.2 ps | stretch, met | schematic | CI run of commit 4a86181 |
| setup_hold_noise_stretch | setup plus hold by the beat method with the master's own input noise | ss_cold: ss, 0.665 V, −40 °C | at most 4 ps (project's) | 0.6 ps | stretch, met | schematic | CI run of commit 4a86181 |
| offset_untrimmed | worst sampler offset before trim over the fixed-seed run | tt: tt, 0.7 V, 25 °C | none | 11.8 mV | reported | schematic | CI run of commit 4a86181 |
| offset_untrimmed | worst sampler offset before trim over the fixed-seed run | ss_hot: ss, 0.665 V, 125 °C | none | 10.85 mV | reported | schematic | CI run of commit 4a86181 |
| offset_untrimmed | worst sampler offset before trim over the fixed-seed run | ss_cold: ss, 0.665 V, −40 °C | none | 10.86 mV | reported | schematic | CI run of commit 4a86181 |
| offset_untrimmed | worst sampler offset before trim over the fixed-seed run | ff_cold: ff, 0.735 V, −40 °C | none | 11.98 mV | reported | schematic | CI run of commit 4a86181 |
| ambiguity | decision ambiguity width from the DC offset sweep at 100 mVppd | tt: tt, 0.7 V, 25 °C | none | 3.5 mV | reported | schematic | CI run of commit 4a86181 |
| ambiguity | decision ambiguity width from the DC offset sweep at 100 mVppd | ss_hot: ss, 0.665 V, 125 °C | none | 7.5 mV | reported | schematic | CI run of commit 4a86181 |
| ambiguity | decision ambiguity width from the DC offset sweep at 100 mVppd | ss_cold: ss, 0.665 V, −40 °C | none | 3.5 mV | reported | schematic | CI run of commit 4a86181 |
| ambiguity | decision ambiguity width from the DC offset sweep at 100 mVppd | ff_cold: ff, 0.735 V, −40 °C | none | 1.5 mV | reported | schematic | CI run of commit 4a86181 |
| phase_margin | phase margin 360 deg (1 - 2 delta f delta t) from the beat run | tt: tt, 0.7 V, 25 °C | none | 360 deg | reported | schematic | CI run of commit 4a86181 |
| phase_margin | phase margin 360 deg (1 - 2 delta f delta t) from the beat run | ss_hot: ss, 0.665 V, 125 °C | none | 358.6 deg | reported | schematic | CI run of commit 4a86181 |
| phase_margin | phase margin 360 deg (1 - 2 delta f delta t) from the beat run | ss_cold: ss, 0.665 V, −40 °C | none | 360 deg | reported | schematic | CI run of commit 4a86181 |
| phase_margin | phase margin 360 deg (1 - 2 delta f delta t) from the beat run | ff_cold: ff, 0.735 V, −40 °C | none | 360 deg | reported | schematic | CI run of commit 4a86181 |

<!-- end: generated by tools/datasheet.py (characteristics) -->

### Reported figures

Three figures are reported without a limit. The offset before trim is the worst of the offset bench's 16 seeded slices before the logic's search trims them. The ambiguity width is the input range over which the sampler's decision is uncertain in the sampler bench's DC sweep at 100 mVppd. The phase margin is 360° (1 − 2Δf·Δt) from the same beat run that gives the setup plus hold, with Δf = 4 MHz. The sampler bench's noiseless run resolves the aperture in steps of 1 ps, so its setup plus hold is the deterministic part of the aperture only.

The agreement rows (model_eye_height and model_eye_width) compare the model's noiseless, untracked eye with the transistor lane's eye over the same bits and codes, so their source is both the model and the schematic.

### Timing budget

The table below gives the timing budget of the tracked data samplers at tt and ss_hot, each line as its bench prints it. Make datasheet writes it from the same run as the tables above.

<!-- begin: generated by tools/timing_budget.py; do not edit -->

Every line below was measured in one run (CI run of commit 4a86181), on the schematics, at tt and ss_hot. The model's tracked eye holds the jitter, walk, dither, spacing and noise together, so the lines are measured apart and need not add up to the margin exactly.

| item | tt ps | tt UI | ss_hot ps | ss_hot UI | from |
|---|---|---|---|---|---|
| deterministic eye width at the sampler inputs (untracked, noiseless) | +56.02 | +0.896 | +57.02 | +0.912 | model bench, untracked_eye_width_ui |
| random jitter, 0.5 ps rms at 1e-12 (assumed by the specification) | -7.03 | -0.112 | -7.03 | -0.112 | model bench, random_jitter_ps |
| the ring's own walk, rms of the tracked phase it adds | -2.04 | -0.033 | -2.72 | -0.043 | model bench, tracked_walk_ps |
| CDR dither, peak to peak, with the walk | -17.81 | -0.285 | -23.69 | -0.379 | model bench, dither_walk_pp_ps |
| spacing error of the eight phases | -0.21 | -0.003 | -0.39 | -0.006 | model bench, phase_spacing_ps |
| front-end noise as time, at 1e-12 | -1.99 | -0.032 | -2.08 | -0.033 | model bench, noise_time_ps |
| sampler aperture with the latch's own noise | -0.80 | -0.013 | -2.20 | -0.035 | sampler bench, setup_hold_noise_ps |
| timing margin, tracked eye at 1e-12 less the aperture | +34.99 | +0.560 | +27.99 | +0.448 | model bench, margin_ui |

<!-- end: generated by tools/timing_budget.py -->

### Bench cost

<!-- begin: generated by tools/datasheet.py (bench cost); do not edit -->

CPU time that each bench point printed in one run (CI run of commit 4a86181), 247 CPU minutes in all.

| bench | points | CPU of a point | CPU in all |
|---|---|---|---|
| channel | 1 | 3 s | 3 s |
| lane | 6 | 493 to 790 s | 3619 s |
| sampler | 8 | 248 to 312 s | 2247 s |
| offset | 4 | 275 to 432 s | 1295 s |
| ring | 5 | 296 to 347 s | 1567 s |
| model | 8 | 275 to 309 s | 2331 s |
| logic | 1 | 50 s | 50 s |
| flow | 1 | 2289 s | 2289 s |
| lane17 | 1 | 619 s | 619 s |
| backend | 5 | 146 to 165 s | 792 s |

<!-- end: generated by tools/datasheet.py (bench cost) -->

A point's CPU time moves with the load on the machine, by up to a factor of two.

## Logic layout

The logic is placed and routed by the stock OpenROAD-flow-scripts on its asap7 platform (`make flow`, design note "Logic through the stock flow"). Synthesis maps against the slow Liberty, and the flow repairs and times both the slow and the fast corner with an on-chip derate of 0.95 early and 1.05 late on every delay. Each corner of the routed layout is then timed on its own, with its own Liberty, the extracted parasitics and propagated clocks, and the flow bench reports the worse of the two.

clk_1g is timed at 578.5 ps. That is the ring's fastest code of any corner or crossing, 6.4225 GHz on ss_cold transistors with resistors and capacitors 15 % low (ring bench, schematic, commit a6760b5), divided by four and raised by the ring's 3σ mismatch spread of 2.531 % and by 5 %. The locked corners reach at most 5.9232 GHz. clk_word is timed at twice that and clk_ref at 8 ns. The routed logic meets every row at that clock (flow bench outside CI, RTL of commit 9517df5: 119.0 ps of setup and 22.4 ps of hold slack, no router violation), and the table above gives the figures of the CI run. The PRBS checker's bit count, which missed clk_word at this clock, counts in three 9-bit segments with registered carries.

## Planted faults

Each planted fault is a slip kept as a patch in `tests/faults/`. Sign-off applies it to a copy of the project and reruns the row that it aims at, which must then fail (design note "Planted faults").

| fault | row that fails | figure with the fault, run outside CI | clean figure |
|---|---|---|---|
| trim DAC clock devices with their outputs swapped | offset_trimmed | at least 29.08 to 31.68 mV at the four corners (offset bench, schematic) | 2.23 to 4.79 mV |
| band search keeping the farther of the two bracketing bands | logic_bench | 6 failed cases of 44 (logic bench, RTL, commit b7dc150) | 0 |
| clk_word generated as clk_1g divided by four | flow_period_word | 2.314 ns (the patched constraints read on the routed layout of commit 9517df5, layout) | 1.157 ns |
| the ring replica's proportional up and dn switches with their gates exchanged | timing_margin | −0.032 to 0 UI at the four corners and both wire scales, every acquisition case ending in FAIL (model bench, schematic blocks) | 0.7238 to 0.7638 UI |

With the swapped trim DAC the first search deck at ff_cold and −40 °C stops in ngspice, and the offset bench then runs it again from a plain operating point at half the time step. A CTLE degeneration capacitor off by a factor of ten was tried first and is not planted, because it does not fail timing_margin. The worst of four such slips, stage 1's fixed capacitor at 1500 fF, keeps 0.536 UI at ss_cold (model bench), against the row's 0.10 UI.

## Open items

Every line of the project's pending list is given here with its reason. A row that is listed is still run and printed, and no release is cut while one stands.

<!-- begin: generated by tools/datasheet.py (open items); do not edit -->

| item | group | reason |
|---|---|---|
| `revolvingphase:spec:ring_dac_span` | rows of the specification not met yet | with the drift d taken over iref 47.5 to 52.5 uA as well as temperature and supply, and the clocking modes' 0.53 % added, the divider ring's narrowest band spans 40.27 % at ss_cold against 41.28 % needed (d 17.25 %, spare -1.01 %; tt +7.95, ss_hot +4.43, ff_cold +0.83 %; CI run of commit 4a86181); the ring follows iref about one for one and the supply about 0.13 % a millivolt, so d is large; with the swing reference that was taken out again d fell to 5.9 to 10.3 % and the spare was 11.6 to 13.8 % (ring bench, clean clone of commit 5c991ec) |
| `revolvingphase:spec:ring_pushing` | rows of the specification not met yet | the ring takes its swing target from a divider of vdd and follows the supply at about -0.10 to -0.13 %/mV at fixed codes (model bench at ss_hot, ss_cold and ff_cold, clean clone of commit f0565aa), against at most 0.01; a swing reference from two threshold flavours (commits 1fd6c4c and f0b3e12) read -0.019 to +0.007 %/mV at DC but was taken out again, because with it the seeded transistor lane stopped at ff_cold (an operating point that did not converge, and a pre-check 0.2 % off after ring readings taken before the slower bias loops settled) in the CI run of commit 9d3f871; the lane bench must read its ring after those loops settle before the reference can return (design note "Ring supply pushing") |
| `revolvingphase:spec:ring_pushing_10mhz` | rows of the specification not met yet | about -0.10 to -0.12 %/mV at 10 MHz with the swing target from a divider of vdd (model bench, clean clone of commit f0565aa), against at most 0.01; the swing reference that was taken out read -0.016 to -0.026 %/mV (same cause as ring_pushing) |
| `revolvingphase:spec:ring_pushing_100mhz` | rows of the specification not met yet | -0.030 to -0.090 %/mV at 100 MHz with the swing target from a divider of vdd (model bench, clean clone of commit f0565aa), against at most 0.03; with the swing reference that was taken out it read +0.036 to +0.104 %/mV, and three recorded attempts at tt (1 pF from the replica's load node to vdd, 500 fF on the DAC amplifier's output, 500 fF on the tails' gate) read +0.0600, +0.0523 and +0.0578 against +0.0513 (design note "Ring supply pushing") |
| `ring_supply_pushing` | parts of the plan not built yet | the model's parameter sets carry no pushing table, so the logic cases (supply_ripple_1mhz_tt, supply_ripple_10mhz_tt, supply_ripple_100mhz_tt, supply_ripple_1mhz_ss_hot, supply_ripple_10mhz_ss_hot, supply_ripple_100mhz_ss_hot) miss; with a flat 0.11 %/mV the 1 and 10 MHz cases slip and with 0.03 %/mV every case keeps at least 0.416 UI (design note "Supply ripple on the trained lane"); on the sets made with the swing reference that was taken out (commit f0b3e12) every case kept 0.396 to 0.584 UI |
| `model_pull_in_walk` | parts of the plan not built yet | with the ring's walk, the model bench's pull-in case from a quarter UI with the ring 0.1 % against it does not hold the start that the weaker unit must pull in: on PRBS7 the early start at ss_hot and ff_cold crossed half a UI 7 to 16 times with 34 to 158 errors in 16384 bits, while the other starts locked (clean clone of commit 904da29, schematic); proportional units 0.080 % a vote or more both ways locked every start at both corners (commit 5c991ec, with the swing reference that was taken out again), and they come back with it (design note "Pull-in from a quarter UI") |
| `clocking_modes` | parts of the plan not built yet | the common-clock and separate-reference spread-spectrum modes, the eye scan parked beyond the spread, and the jitter tolerance scan are not built |
| `latch_swing_fast_passives` | rules of the plan not met yet | on ss_hot transistors with resistors and capacitors 15 % low the sampler bench reads 253.0 mV against the 270 mV that the latch_swing rows ask at the corners (release run of commit 77f5107, schematic; 252.9 mV before the slave's own skew, commit 321a375); the latch tail sits at 139 mV of drain against the bias replica's 169 mV and carries 463 uA against five times the replica's 520 uA; divider centres of 0.80 and 0.83 vdd gave 255.1 and 255.4 mV, and a 56-fin hold switch 273.2 mV but no operating point in the offset bench at tt and -40 C |
| `lane_pull_in_margin` | rules of the plan not met yet | at tt the lane bench reckons its pull-in from half a UI as 174 UI (model lane with the held proportional step, and the held step less the pre-check's error) and sends 192 UI of preamble, but the transistors stayed near half a UI for about 50 UI and then closed at 0.157 ps a UI, about 190 UI in all, and were 0.158 UI from the crossings at the preamble's end (0 errors in 139 bits; lane bench at tt, schematic, commit 24073f6), so the 16 UI of spare that the plan asks for was used up; the ring ran 0.19 to 0.28 % fast on the pull-in against 0.307 % from the held step and 0.408 % from the switched step that the model carries |
| `lane_open_loop_margin` | rules of the plan not met yet | make lane-open-loop (tt, prop_en low, schematic, commits 24073f6 and 77f5107) made 1 error in 139 bits, so it sees the dead loop by one bit: the ring's drift moved the samplers 5.7 ps off the crossings during the preamble; placed from the model's crossing delay it made none, and with the slave at the master's 0.142 vdd (commit 631e7a5) it made 0 errors in 135 bits, ending the preamble 0.402 UI off the crossings against the closed loop's 0.125 UI |
| `bench_point_cost` | rules of the plan not met yet | in the CI run of commit 747eb8c (clean clone, 8 cores: 2062 s of rows, then 749 s of planted faults, 241 CPU minutes of bench points) these points went over the CI budget's targets: the flow, 2017 s against 900 s (the detailed router's two full passes take 1262 s of it in the flow bench outside CI at 9517df5, which neither 70 % of M2 and M3 for the router nor a placement density of 0.50 cut; it runs on four threads to keep within the bench's time-out); the offset bench, 323 to 526 s against 250 s (the tt point's frozen-code case and the six-period start of the slaves-open operating point); the sampler, 258 to 367 s against 250 s, with its beat scan at 0.1 ps a cycle and the latch's own noise; the model, 262 to 300 s against 250 s, with the ring's noise run of about 150 s; the lane's points, 567 to 942 s against 600 s (1000 s at tt with its 192 UI pull-in preamble). The ring bench with its pushing, ripple and carry decks takes 332 to 366 s against 200 s (clean clone of commit 5c991ec, ring bench alone on a loaded machine). The back end (149 to 173 s), lane17 (579 s), the logic (52 s) and the channel (4 s) kept theirs. CI runs over its 30-minute aim, and a 2-core machine would need about two hours for the whole run. A point's CPU moves with the machine's load |
| `offset_residual_target` | rules of the plan not met yet | the trimmed offset at ff_cold is 4.58 mV against the 4 mV design target (release run of commit 77f5107, schematic), from the latch's 7 mV hysteresis there |
| `trim_dac_current` | rules of the plan not met yet | the trim DAC draws about 0.2 mA against the plan's 0.1 mA |
| `backend_wired_slack` | rules of the plan not met yet | with doubled wire loads at ss_hot the phase detector keeps 6.7 ps of setup slack (backend bench outside CI), under the 20 ps that the plan asks of every retiming edge; CI judges the back end at wire_scale 1 |

<!-- end: generated by tools/datasheet.py (open items) -->

## Plots

Every plot is drawn by a tool in `tools/` from one signoff run folder, whose label the plot's title gives, and `make datasheet` draws them again with the tables. The block diagram is drawn by `tools/plot_block_diagram.py` alone.

### Eye at the sampler inputs

Each eye is the differential CTLE output of the seeded transistor lane at one corner, folded at the transmitter's UI over the PRBS7 period (`tools/plot_eye.py`, lane bench, schematic).

![Eye at tt, lane bench, schematic](plots/eye_tt.png)
![Eye at ss_hot, lane bench, schematic](plots/eye_ss_hot.png)
![Eye at ss_cold, lane bench, schematic](plots/eye_ss_cold.png)
![Eye at ff_cold, lane bench, schematic](plots/eye_ff_cold.png)

### Bathtub

The bathtub is the model's estimated bit error rate against the sampling offset from the tracked phase, at tt with the model bench's parameter set of the run (`tools/plot_bathtub.py`, model). The loop runs locked at +300 and −300 ppm with its proportional path over 100,000 decisions, and each decision carries the 0.5 ps rms random jitter and the front-end noise as Gaussian tails. The curve is the mean error probability over all decisions. The timing margin row is stricter, because it asks every decision to hold 7.03 sigma, so its eye is narrower than the span of this curve under 1e-12.

![Bathtub at tt, model](plots/bathtub_tt.png)

### Training trace

The trace shows band, DAC code and sequencer state during one acquisition (case acquire_band0_plus300, from band 0 at +300 ppm), RTL in Icarus around the model with the tt parameter set of the run (`tools/plot_training.py`). The time spent in each state is printed beside it, and the dashed line marks lock.

![Training trace, RTL around the model at tt](plots/training.png)

### Ring bands

Each bar is one band's reach from DAC code 0 to 1023 in the ring bench, with the ring loaded by its four clock buffers and their samplers (`tools/plot_bands.py`, schematic). The ring bench reads mid code (512) for band 4 only, in its data-activity run, so the mid code of every band is also shown from the lane bench's reduced lane, which carries the lane's mismatch seed. The dashed line is the 4 GHz target.

![Ring bands at each corner, ring and lane benches, schematic](plots/ring_bands.png)

### Routed logic

The logic placed and routed on the asap7 platform of OpenROAD-flow-scripts by the flow script (`tools/plot_routed.py`, layout).

![Routed logic, flow, layout](plots/logic_routed.png)

## Layout estimate

No analog block of this IP is drawn, because the kit has no analog devices to draw. The layout view is the wire-load estimate doubled (wire_scale 2): every local net carries 0.3 fF instead of 0.15 fF, and every global net twice its estimate, each scaled by the corner's capacitor spread.

### Floorplan

The global estimates were checked against a floorplan on paper (`make floorplan`). The eight samplers sit in two columns of four on either side of a vertical spine that carries the CTLE outputs, the buffered clocks and the sampler outputs. The front end is placed above the spine. Below it are the aligner, the ring core with a clock buffer at each seam between its stages, the phase detector, divider and demultiplexers, and the ring's replica and DAC with their loop capacitors. The logic sits to the right.

![Floorplan of the slice on paper, with each global route as a straight run](plots/floorplan.png)

Each route is costed at the wire capacitance per micrometre of M4 and M5 that the asap7 platform of OpenROAD-flow-scripts gives in its layer RC settings (the correlation table, set_layer_rc for each metal layer); the kit under `$PDK_ROOT` holds no wire capacitance. The net-by-net table, with each route's length and capacitance, is the page "Global wire estimate" in this folder. Every global estimate in the netlists now covers its floorplan figure. The floorplan raised these estimates and lowered none:

| net | estimate before | estimate now |
|---|---|---|
| c2, CMOS clock to the aligner, detector, divider and demultiplexers | 0.15 fF | 3.5 fF |
| c6, CMOS clock to the aligner | 0.15 fF | 2.5 fF |
| each aligned stream, to the detector and demultiplexers | 0.15 fF | 2 fF |
| each phase-detector vote, to the ring's proportional units | 0.15 fF | 3 fF |
| each sampler output, to the aligner | 2 fF | 2.5 fF |
| each output bit, to the logic | none | 1 fF |

The larger loads changed three circuits. Each of the two CMOS clocks is driven through three inverters into ten after its converter, because the converter alone could no longer drive c2 at the ring's top clock. Each aligned stream is driven by two inverters in parallel, and the output bank of the demultiplexers has latches whose word is driven apart from their keeper, because with the estimates doubled the phase detector lost its setup and an output latch failed to write at ss_hot.

### Shifts with doubled wire loads

The table gives every figure of the rows held with doubled wire loads, at each corner where such a row is held, at wire_scale 1 and 2. The sampler figures come from the sampler bench's beat method at 100 mVppd, the eye from the seeded transistor lane over one PRBS7 period, and the timing margin from the bit-by-bit model at an estimated 1e-12 with ±300 ppm and 0.5 ps rms random jitter, less the sampler's aperture.

<!-- begin: generated by tools/layout_shifts.py; do not edit -->

Figures from the CI run of commit 4a86181 (each bench's printed log).

| figure | bench, source | corner | wire_scale 1 | wire_scale 2 | shift |
|---|---|---|---|---|---|
| setup plus hold, beat method (ps) | sampler, schematic | ss_hot | 1.0 | 1.0 | +0.0 |
| setup plus hold, beat method (ps) | sampler, schematic | ss_cold | 0.0 | 0.0 | +0.0 |
| phase margin (deg) | sampler, schematic | ss_hot | 358.56 | 358.56 | +0.00 |
| phase margin (deg) | sampler, schematic | ss_cold | 360.00 | 360.00 | +0.00 |
| ambiguity width (mV) | sampler, schematic | ss_hot | 7.5 | 7.5 | +0.0 |
| ambiguity width (mV) | sampler, schematic | ss_cold | 3.5 | 3.5 | +0.0 |
| eye height at the sampler inputs (mV) | lane, schematic | ss_hot | 227.4 | 226.8 | -0.6 |
| eye height at the sampler inputs (mV) | lane, schematic | ss_cold | 298.4 | 297.9 | -0.5 |
| eye width at the sampler inputs (UI) | lane, schematic | ss_hot | 0.844 | 0.844 | +0.000 |
| eye width at the sampler inputs (UI) | lane, schematic | ss_cold | 0.860 | 0.860 | +0.000 |
| timing margin (UI) | model, model | tt | 0.560 | 0.536 | -0.024 |
| timing margin (UI) | model, model | ss_hot | 0.448 | 0.448 | +0.000 |
| timing margin (UI) | model, model | ss_cold | 0.564 | 0.552 | -0.012 |
| timing margin (UI) | model, model | ff_cold | 0.380 | 0.452 | +0.072 |

<!-- end: generated by tools/layout_shifts.py -->

Doubled loads cost the eye less than a millivolt; the CTLE's output already carries the eight samplers' gates besides its 8 fF estimate. They slow the samplers' clock to output, from 27.5 to 40.6 ps at ss_hot and from 35.1 to 46.8 ps at ss_cold in the same run, and move the sampler's aperture by at most 1 ps. The beat method resolves the aperture in steps of 1 ps, and the model's timing margin moves with it: at tt the aperture read 1 ps at wire_scale 1 and 0 ps at wire_scale 2, so the margin rose by 0.036 UI, and at ss_hot it read 1 and 2 ps, so the margin fell by 0.024 UI. Every wired row is met at every corner where it is held.

The eye below is the slowest corner with doubled loads, over the PRBS7 period of the same run.

![Eye at the sampler inputs at ss_hot with doubled wire loads, lane bench, schematic](plots/eye_ss_hot_wired.png)
