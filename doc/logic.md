# Receiver logic

The receiver logic (`rx_logic`, SystemVerilog in `rtl/`) trains the lane and then holds it. It trims the
eight samplers on an idle line, finds the ring's band and DAC code against the 125 MHz reference, closes
the CDR's integral path through the DAC, checks the PRBS7 data and can scan any sampler by the beat
method. The DAC width N is `DAC_BITS` in `rtl/revolvingphase_pkg.sv` (10 at present).

## Ports

| port | direction | clock | function |
|---|---|---|---|
| clk_1g | in | | clk1g from the lane's divider, up to the ring's top frequency divided by four |
| data_1g[15:0], edge_1g[15:0] | in | clk_1g | lane decisions, captured on the falling edge of clk_1g |
| clk_ref | in | | 125 MHz reference |
| rst_n | in | asynchronous | reset, active low, synchronised into each clock domain |
| reg_addr[5:0], reg_wdata[15:0], reg_write | in | clk_ref | register write, taken on the rising edge |
| reg_rdata[15:0] | out | clk_ref | register read, valid one clk_ref cycle after reg_addr |
| band[2:0] | out | static | ring band, a higher code is slower |
| dac[N-1:0] | out | static | ring DAC code, a higher code is faster |
| trim_d0..3[6:0], trim_e0..3[6:0] | out | static | sampler trims, two's complement, a larger code moves decisions towards 0 |
| prop_en | out | static | proportional path of the lane |
| div_rst | out | static | reset of the lane's clk1g divider |

Bit 4j + k of data_1g is data sampler Dk in 4 GHz cycle j (j = 0 oldest), and edge_1g holds the edge
samplers in the same order. The 1:2 stage pairs two clk_1g words into 32-bit words on clk_word
(clk_1g divided by two), the older word in the low half. The trim search, the integral path, the PRBS
checker and the eye scan run on clk_word. The sequencer, the frequency counter's windows, every
time-out and the registers run on clk_ref, because clk_word comes from the ring.

## Clocks

| clock | source | period | from |
|---|---|---|---|
| clk_1g | port clk_1g, the lane's divider | 578.5 ps (1.729 GHz) | the ring's fastest code of any corner or crossing, 6.4225 GHz on ss_cold transistors with resistors and capacitors 15 % low (ring bench, schematic, commit a6760b5), raised by the 2.531 % 3σ spread of the ring's 16-seed run at tt and by 5 %, divided by four |
| clk_word | clk_1g divided by two in word_stage | 1157.0 ps (864 MHz) | twice clk_1g |
| clk_ref | port clk_ref | 8 ns (125 MHz) | the specification's reference |

`rtl/rx_logic.sdc` sets these periods and bounds each crossing between clk_ref and the ring's clocks.
`make logic-timing` estimates the logic's slack against it before the flow, as the design note on logic
paths at the ring's top frequency describes. At commit b7dc150 the estimate (slow corner, no wires or
derate) left 127.1 ps of setup slack on clk_1g, 160.1 ps on clk_word and 8.75 ps of hold slack on
clk_ref. The trim search's worst setup slack is 205.2 ps on clk_word, and the sequencer's, training
limit included, is 7010 ps on clk_ref.

## Normal operation

After reset the logic holds div_rst for 16 reference cycles, drives band from START_BAND, the DAC at
mid code (2^(N-1)), every trim at 0 and prop_en low. You start training by writing 1 to CONTROL.train,
after START_BAND if the ring must start elsewhere. The sequencer then steps through these states, which
STATUS.state reports:

| state | code | what happens | line | time-out (reference cycles) |
|---|---|---|---|---|
| RESET | 0 | divider reset, wait for CONTROL.train | any | none |
| TRIM | 1 | one window with every trim at +40 codes and one at −40 codes, then a binary search of each sampler's trim for a ones density of one half, 8 windows of 64 words | idle | 1024 (8.2 µs) |
| BAND | 2 | binary band search at mid DAC in windows of 32 cycles, then one more window to keep the nearer of the two bands that bracket the target | any | 512 (4.1 µs) |
| DAC | 3 | binary DAC search in windows of 128 cycles, the last two of 512, and at most one more search after a band step | any | 4608 (36.9 µs) |
| LOCK | 4 | prop_en and the integral path on, wait for 256 error-free PRBS words | PRBS7 | 2048 (16.4 µs) |
| TRACK | 5 | integral path follows the ring, PRBS counters run | PRBS7 | none |
| SCAN | 6 | beat scan, then back to TRACK | 1010 | 16383 (131 µs) |
| FAIL | 7 | codes held, prop_en low | | none |

The target is eight clk_1g cycles per reference cycle, so a window of W reference cycles counts 8W
clk_1g cycles when the ring runs at 4 GHz. Every change of band or DAC code is followed by 13 reference
cycles (104 ns) of settling. A DAC search that ends at code 0 steps to the next slower band and searches
again, and one that ends at 2^N − 1 steps to the next faster band. A search after that step which ends at
either end again fails with cause 4. The sequencer never returns from TRACK to BAND by itself.

### Acquisition time

Training must end, locked or in FAIL, within 40 µs of the release of reset. One DAC search takes 2188
reference cycles (17.5 µs): eight windows of 128 cycles and two of 512, each with 13 cycles of settling
and one to decide. The band search takes 184 cycles (1.5 µs), and trim takes 10 windows of 80 words on
clk_word, which is 1.5 µs from start band 0 and 1.9 µs from the slower band 7 at tt. A path with one band
step therefore locks after about 39 µs, and a second step would need a third DAC search and end after
about 56 µs, so the sequencer makes one band step only.

The time-outs of the states alone would still let a path run past 40 µs. The sequencer therefore also
counts reference cycles from the end of RESET through TRIM, BAND, DAC and LOCK, and at 4960 cycles
(39.68 µs) it fails with the time-out cause of the state it is in. With the 16 cycles of divider reset,
training that starts right after reset ends before 39.9 µs on every path.

These are the ends of training in the logic bench (`signoff sim signoff/revolvingphase.toml logic`, RTL
in Icarus around the model with the typical corner's parameter set, commit c82a21b), from the release of
reset or from the host's request:

| path | end | time |
|---|---|---|
| start bands 0 to 7, +300 and −300 ppm | lock | 21.17 to 21.60 µs |
| restart from TRACK, trims kept | lock | 19.73 µs after the restart |
| one band step, from start band 7 | lock | 39.10 µs (39.12 µs on ss_hot's set) |
| one band step, and the next band cannot reach the target either | FAIL, cause 4 | 38.52 µs |
| one band step, then no PRBS on the line | FAIL, cause 5, at the training limit | 39.85 µs |
| a ring 5 % too slow or too fast in every band | FAIL, cause 4 | 21.43 and 19.91 µs |
| a trim request with PRBS on the line | FAIL, cause 6 | 0.52 µs after the request |

On the normal path from start band 0, trim takes 1.48 µs, the band search 1.47 µs, the DAC search
17.50 µs with its settling, and lock 0.56 µs.

In TRACK the integral path sums the Alexander votes of every word (UPk = Dk ⊕ Ek, DNk = Ek ⊕ Dk+1) and
moves the DAC one code up when the sum reaches +128 and one code down at −128. The code saturates at 0
and 2^N − 1, and STATUS.drift is set while the code sits at either end with the integral path on. A
drift flag means that the ring has drifted beyond the DAC's reach in its band, and the lane must be
trained again with CONTROL.restart, which keeps the trims (see Retraining).

The PRBS checker is self-synchronising (x^7 + x^6 + 1). ERRORS counts the checker's flags, so a single
wrong bit counts three. ERRORS and BITS start from zero when TRACK is entered, and writing CONTROL bit 3
clears them.

## Retraining

The trims are found on an idle line, once after reset. A restart (CONTROL written with bits 0 and 1) from
TRACK or FAIL, for example after STATUS.drift, passes through RESET for the 16 cycles of divider reset
and goes straight to BAND with the trims kept, so the link partner may go on sending data. To trim
again, write CONTROL with bits 0 and 4 while the line is idle, and the sequencer restarts through TRIM.
Until one trim search has finished after reset, every start of training runs TRIM.

Before it searches, the trim search holds every trim at +40 codes for one window of 64 words and then at
−40 codes for another, about ±52 mV at tt's trim step of 1.31 mV. If any sampler's decisions change in
both windows, the line carries data, and a search on it would drive every trim towards a code limit.
The search then stops with the last good codes restored, and the sequencer fails with cause 6. An idle
line's noise changes a sampler's decisions only near that sampler's own balance, which can lie near one
probe code at most, so a sampler with a large offset cannot refuse an idle line. A trim search that the
sequencer abandons (a time-out, a restart or a cleared CONTROL.train) also restores the last good codes.
After reset the last good codes are 0.

| request | line | result |
|---|---|---|
| CONTROL bits 0 and 1 | any | RESET, BAND, DAC, LOCK, TRACK, trims kept |
| CONTROL bits 0 and 4 | idle | RESET, TRIM, BAND, DAC, LOCK, TRACK, new trims |
| CONTROL bits 0 and 4 | data | RESET, TRIM, FAIL with cause 6 after about 0.5 µs, trims kept |

## Registers

Every register is 16 bits. Command bits read as 0. Values wider than 16 bits are split into a low and a
high register.

| address | name | access | contents |
|---|---|---|---|
| 0x00 | CONTROL | rw | bit 0 train (reset 0), bit 1 restart training with the trims kept, bit 2 start the eye scan, bit 3 clear ERRORS and BITS, bit 4 restart training with a new trim |
| 0x01 | START_BAND | rw | [2:0] band held before training (reset 0) |
| 0x02 | SCAN_CONFIG | rw | [2:0] sampler under test (0 to 7: d0 d1 d2 d3 e0 e1 e2 e3), [15:8] DAC offset in codes, signed (reset +4) |
| 0x03 | STATUS | r | [2:0] state, [5:3] FAIL cause, 6 locked, 7 drift, 8 trim done (the last trim search finished, cleared when one starts), 9 scan busy, 10 scan done, 11 scan valid, 12 scan timed out, 13 setup plus hold being computed |
| 0x04 | BAND | r | [2:0] band |
| 0x05 | DAC | r | DAC code |
| 0x06 | ACQUISITION | r | reference cycles from the release of reset (or a restart) to lock, saturating |
| 0x07 | CLOCK_COUNT | r | clk_1g cycles counted in the last search window |
| 0x08 to 0x0F | TRIM_D0 to TRIM_E3 | r | trim codes found by the search, sign-extended |
| 0x10, 0x11 | ERRORS | r | PRBS checker flags since TRACK |
| 0x12, 0x13 | BITS | r | bits checked since TRACK |
| 0x14, 0x15 | SCAN_WINDOW | r | error window summed over the scan's beats, in 4 GHz cycles |
| 0x16, 0x17 | SCAN_PERIOD | r | beat period summed over the scan's beats, in 4 GHz cycles |
| 0x18 | SCAN_ERRORS | r | decision changes counted over the scan's beats |
| 0x19 | SETUP_HOLD | r | setup plus hold in units of 1/256 ps |
| 0x1A | SCAN_TRIM_LOW | r | lowest trim code at which the sampler still resolves the pattern, sign-extended |
| 0x1B | SCAN_TRIM_HIGH | r | highest such code, sign-extended |

Any other address reads 0.

## Eye scan

The scan measures one sampler's setup plus hold in the lane by the beat method. It runs from TRACK, and
the link partner must send the 1010 clock pattern while STATUS.state is SCAN, because a quarter-rate
sampler then sees the same bit in every cycle and its decision changes only where a data edge passes its
sampling instant. You start it like this:

1. Write SCAN_CONFIG with the sampler and the DAC offset.
2. Write CONTROL with bits 0 and 2 set.
3. Wait for STATUS.state to return to TRACK and STATUS.bit 13 to clear, then read the results.

The sequencer sets prop_en low, freezes the integral path, and moves the DAC by the offset, which is
raised to four codes if it is smaller. The ring then beats against the data, and once a beat the data
edge passes the sampler's instant. The scan counts over 256 beats both the beat period T (from the first
change of one burst to the first change of the next, in 4 GHz cycles, on clk_word) and the decision
changes N. Inside its aperture a sampler decides at random, so a window of W cycles gives on average
(W + 1)/2 changes, and the window is Δt = 2N − 1 cycles a beat. The logic reports

setup plus hold = 62.5 ps × Δt / T,

which needs neither the reference nor the data rate, so a data rate 300 ppm off the reference does not
enter the result. After that the scan searches the trim of the sampler under test, by halving from the
trained code upwards and then downwards, for the codes at which the sampler still changes its decision
once a beat and stays quiet for half a beat. The sequencer then restores the DAC code, prop_en and the
integral path, returns to TRACK, and the loop locks again (STATUS.locked).

The default offset is four codes, the least that the sequencer accepts, and the logic bench's scans
run at it. The DAC's step at tt is at most 0.042 % (row ring_dac_lsb, schematic, CI run of commit
4a86181), so four codes move the ring by about 0.17 %. The beat is then about 150 cycles, one cycle is
about 0.4 ps, and an aperture of 1 ps spans about 2.4 cycles. Where the step is smaller, the beat is
longer and a cycle finer. In the logic bench (RTL in Icarus around the model with the typical corner's
parameter set, commit 13beae9) the beat was 192 cycles at +300 ppm and 161 cycles at −300 ppm, and the
scan took 14.5 and 12.3 µs from the write of CONTROL to the return to TRACK, the trim search included.
The scan cannot resolve less than one cycle of slip, because a sampler with a shorter aperture still
changes its decision once a beat and reads as one cycle.

Random jitter and noise widen the measured window beyond the sampler's own aperture. The logic bench
therefore runs the scan on the model with its random jitter and noise set to zero, as the sampler bench
runs its transistors without noise.

## FAIL causes

| cause | name | meaning |
|---|---|---|
| 0 | none | |
| 1 | trim time-out | the trim search did not finish, for example because clk_1g stopped |
| 2 | band time-out | the band search did not finish |
| 3 | DAC time-out | the DAC searches did not finish |
| 4 | no band reaches the target | a DAC search ended at code 0 in band 7, at 2^N − 1 in band 0, or at an end after a band step |
| 5 | lock time-out | no 256 error-free PRBS words within the LOCK time-out |
| 6 | data on the line | a sampler's decisions changed with every trim at +40 codes and again at −40 codes, so the trim search did not run |

Causes 1, 2, 3 and 5 are also given when the training limit of 4960 reference cycles runs out in TRIM,
BAND, DAC or LOCK. FAIL holds the codes. Writing CONTROL.restart, or clearing CONTROL.train, returns the sequencer to RESET.
A scan that times out returns to TRACK and sets STATUS.scan timed out instead.

## Verification

The testbench in `tb/` closes the loops around the bit-by-bit model (`model/lane.py`) in Icarus under
cocotb. `tb/run.py` builds the logic and runs named cases, and `benches/logic.py` runs them all and
prints `failures`, `cases`, `reset_unknown_bits`, a line with the end of each case's training (lock or
FAIL, with its cause) and the slowest of them. A case that misses is listed with its cause. The model
runs one batch of eight clk_1g cycles ahead of the logic, so a control change reaches the ring 8 to 16 ns
late. While the sequencer searches band and DAC, the proportional path is off and the logic reads no
data, so the testbench takes the clk_1g period from the model's ring frequency and feeds random words.
The model's noise and random jitter are on in every case except the eye scans.

Every case checks that its training ends, locked or in FAIL, within 40 µs of its start. A case that
continues the lock of the case before it gives that lock's time.

| case | checks |
|---|---|
| reset | no output bit is x or z during reset, after it, or in any register |
| acquire_band{0..7}_{plus,minus}300 | lock from each start band at ±300 ppm, START_BAND read back, then 1 µs without PRBS errors |
| eye_scan_{plus,minus}300 | setup plus hold of d1 within 15 % of the model's aperture |
| drift_ramp | the DAC follows a ring that slows by 20 codes a µs, one code at a time and without errors, up to the drift flag |
| dac_saturation | past the top code the DAC stays at 2^N − 1 with the drift flag set |
| no_lock_slow, no_lock_fast | a ring 5 % too slow or too fast in every band ends in FAIL with cause 4 |
| nearer_band_{corner} | a target 0.8 of a band step from band 3's middle, on each corner's parameter set, keeps band 4 |
| dac_boundary_phase{0,1,2} | a target beside the DAC's top-bit boundary, at three reference phases, ends within 0.15 % |
| dac_carry | the DAC crosses from 2^(N−1) − 1 to 2^(N−1) in lock without errors |
| trim | offsets drawn within ±60 mV from seed 2024 leave every residual within one trim step |
| trim_near_balance_{tt,ss_hot} | offsets drawn within ±12 mV from seed 31, with d1 at 0.5 mV, on an idle line: training locks with every residual within one trim step |
| retrim_{tt,ss_hot} | CONTROL bits 0 and 4 over those kept trims on an idle line: TRIM runs again, lock, and no trim moves by more than one code |
| restart_on_prbs_{tt,ss_hot} | CONTROL bits 0 and 1 in TRACK with PRBS7 on the line: no TRIM, lock, every trim unchanged, 1 µs without PRBS errors |
| trim_on_prbs_{tt,ss_hot} | CONTROL bits 0 and 4 with PRBS7 on the line: FAIL with cause 6 and every trim unchanged, in the registers and at the samplers |
| band_retry_{tt,ss_hot} | band 3's DAC span narrowed to 1 % with the target 0.3 of a band step below its middle, from start band 7: one band step and lock in band 4 |
| band_retry_fail | bands 3 and 4 narrowed so that neither reaches the target: FAIL with cause 4 |
| band_retry_no_lock | as band_retry, with the line idle after trim: FAIL with cause 5 at the training limit |

`tests/test_logic_synth.py` synthesises `rx_logic` with Yosys (`read_slang`, `synth`) and fails on any
error or latch. `tests/test_logic_parts.py` runs the cocotb unit tests of the trim search (residuals,
data refused with the codes restored, an abandoned search restored), the integral path, the PRBS checker
and the divider.

These are the results of the logic bench (`signoff sim signoff/revolvingphase.toml logic`, commit
c82a21b), RTL in Icarus around the model with the typical corner's parameter set, and each corner's set
for the cases named by corner. The bench used 45.9 CPU seconds.

| case | result |
|---|---|
| reset | 0 unknown output bits, lock at 21.2 µs |
| acquire_band{0..7}_{plus,minus}300 | all 16 locked, 21.17 to 21.60 µs (the later from the slower start bands), band 3, DAC 478 to 480, no PRBS errors in the µs after lock |
| eye_scan_plus300, eye_scan_minus300 | 1.02 and 0.96 ps against an aperture of 1.0 ps, beats of 192 and 161 cycles, trim span −64 to 63 |
| drift_ramp, dac_saturation | DAC 478 to 1023 without errors in 372,608 bits, then held at 1023 with the drift flag |
| no_lock_slow, no_lock_fast | FAIL with cause 4 at 21.43 and 19.91 µs |
| nearer_band (four corners) | band 4 kept at every corner, lock at 21.10 to 21.15 µs |
| dac_boundary_phase{0,1,2} | final error −0.026 % at each phase |
| dac_carry | DAC 513 to 506 across the carry without errors |
| trim | worst residual 0.64 mV with a step of 1.31 mV |
| trim_near_balance | lock at 21.29 µs (tt) and 21.34 µs (ss_hot), trims 7 0 3 0 3 −9 −8 −6, worst residual 0.76 mV |
| retrim | trims 7 0 3 −1 3 −8 −8 −6 after the retrim on both sets, lock 21.29 and 21.33 µs after the request |
| restart_on_prbs | no TRIM, trims unchanged, lock 19.73 and 19.72 µs after the restart, no PRBS errors |
| trim_on_prbs | FAIL with cause 6 0.52 µs after the request on both sets, trims unchanged |
| band_retry | lock in band 4 at 39.10 µs (tt) and 39.12 µs (ss_hot) |
| band_retry_fail, band_retry_no_lock | FAIL with cause 4 at 38.52 µs and with cause 5 at 39.85 µs, the slowest end of any case |

The 16 acquisition cases, which the model and lane benches run to train the lane on the model, were also
run alone on each corner's parameter set in `tests/cases/` through `tb/run.py` at commit c82a21b (73 CPU
seconds for the four sets). All 64 locked, in band 3 (band 4 on ss_cold's set), at 21.10 to 21.65 µs.
