Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete cases through it. Each
finding below is one case that fails, with its severity, the fix that went into the plan, and the test or
run that now covers it. Where no test covers a finding yet, the last column says so, and the matching row
or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The seeded lane trains on a ring table and sampler offsets taken from unseeded benches with a
       lighter load. A 16-fin mirror pair moves the ring current by 7 to 14 %, far outside the 0.2 %
       that the proportional path holds, and trims from another draw leave the offsets unreduced.
     - serious
     - Mismatch is drawn from the seed and each device's instance path. The lane bench measures its own
       ring table and offsets with the full lane load and stops before the long run unless the ring is
       within 0.2 % of target.
     - The lane bench draws mismatch on every FinFET from the seed and the instance path, measures its
       own ring table and eight sampler offsets, trains the logic on a model built from them, and stops
       before the long run unless the ring is within 0.2 % of target. In the CI run of commit ec9c168
       (schematic) the pre-checks read -0.012 to +0.066 % at the four corners and with doubled wire loads.
   * - R2
     - Binary band search keeps a band that brackets the target. For about a third of target positions
       the DAC then ends at code 0 still 0.5 % off, and lock times out on a good ring.
     - serious
     - Keep the nearer of the two bracketing bands, and step the band when the DAC search ends at a code
       limit.
     - The logic bench's nearer_band cases on every corner's parameter set, and the no_lock cases.
   * - R3
     - A first DAC window of 32 counts decides the top bit with 3 % error, and binary search keeps that
       error, ending up to 45 MHz off.
     - serious
     - No window shorter than 128 cycles, the last two of 512.
     - The logic bench's dac_boundary_phase cases (final error -0.026 % at each phase, RTL around the model
       in the CI run of commit ec9c168).
   * - R4
     - The model's tracked 1e-12 eye was compared with the noiseless 127-bit transistor eye, which differ
       by 38 % with a perfect model.
     - serious
     - The agreement rows use a noiseless, untracked model eye over the same bits, codes and offset.
     - The lane bench prints eye_height_error_pct and eye_width_error_pct against the model's noiseless
       untracked eye over the same bits, preamble, codes and offset (rows model_eye_height and
       model_eye_width): 0.6 to 10.6 % in height and 3.7 to 8.2 % in width, model against schematic, in the
       CI run of commit ec9c168.
   * - R5
     - The in-lane beat scan took the frequency offset from the reference while the beat is against data
       up to 300 ppm away, so a 10 ps sampler could read anywhere from 1 to 19 ps.
     - moderate
     - The logic times the beat period itself and reports 62.5 ps times the window over the period.
     - The logic bench's eye_scan cases at +300 and -300 ppm (1.05 and 1.00 ps against the model's
       1.0 ps). The transistor beat bench times its own beat from the known source frequencies.
   * - R6
     - With 0.5 ps a vote and 2.5 cycles of latency the limit cycle spans 7 to 12 ps, and the margin falls
       to 0.08 UI.
     - serious
     - 0.1 % (0.25 ps) a vote, 6 ps of dither in the budget, and 160 UI of 1010 preamble.
     - The ring bench prints the proportional step (0.08 to 0.12 % a vote, schematic, CI run of commit
       ec9c168). The model bench's margin_ui
       includes the dither of the bang-bang loop with its latency.
   * - R7
     - A 6-bit trim cannot keep both a 3 mV step and a 60 mV range from -40 to 125 C.
     - moderate
     - The trim is 7 bits signed.
     - The offset bench prints the trim step and range of 16 seeded slices at every corner: 1.36 to 1.45 mV
       and at least 72.9 mV (schematic, CI run of commit ec9c168).
   * - R8
     - Tails mirrored from a fixed reference swing with the resistor spread, from 0.22 V to triode.
     - serious
     - A replica loop for each CML family holds I x R at 0.30 V.
     - The sampler and ring benches print the latch and ring swing at every corner.
   * - R9
     - The CI time was undercounted at about 180 CPU minutes.
     - moderate
     - The lane runs one acquisition, and the plan states the counts. The sampler bench simulates only
       the part of each beat around the two passings of a data edge, and the lane stops before any lane
       run when its ring table cannot reach the target.
     - Every bench prints the CPU time of each ngspice run in its log.
   * - R10
     - Mismatch in the ring's mirrors moves its frequency, which the nominal ring bench never sees.
     - moderate
     - Mirrors sized for under 3 % at 3 sigma.
     - ``make ring-seeds``: 2.53 % at three sigma over 16 seeds at tt (schematic).

A second reading of the plan raised two more cases. Both held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With eight bands over 1 GHz and a DAC span of 1.3 band steps, the kept band can leave the DAC only
       0.15 of a step (about 0.45 %) from its end. A lane that locks cold and warms towards 125 C drifts by
       more than that at fixed codes, and TRACK has no way back to BAND.
     - serious
     - The DAC span must cover one band step plus twice the ring's drift over temperature and supply at
       fixed codes, and the DAC code saturates at its ends.
     - Closed by L4 below: the ring bench's drift_pct and dac_span_spare_pct (row ring_dac_span), and the
       logic bench's drift_ramp and dac_saturation cases.
   * - S2
     - The ring is not limited at the top. Its fastest code runs at 5.2 to 5.45 GHz at tt, ss_cold and
       ff_cold, so clk1g reaches about 1.36 GHz during band search, while the logic is timed at 1 GHz. A
       missed count reads as a slow ring and the search never locks.
     - serious
     - The ring bench prints the highest frequency of any code at each corner (``max_freq_ghz``). The divider
       was simulated at 5 GHz at ff_cold and at 4.6 GHz at ss_hot and ss_cold, and divides correctly.
     - Closed by L5 below: the back end runs at its corner's fastest code plus 3 % (rows backend_top_clock
       and backend_top_clock_errors), and the logic is constrained at the top clk1g (see L5).

A review of the first transistor lane read its netlists, benches, logs and pending list, and a reviewer
read the revised plan. Findings L1 to L8 come from the lane, L9 to L11 from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The ring drove the samplers' clock pairs itself. Their load moved with the data, so the ring ran
       0.6 to 1.0 % faster on PRBS than on the 1010 preamble, and the ss_cold lane made 26 errors in 143
       bits.
     - serious
     - Four CML clock buffers, one for each phase pair, between the ring and the samplers.
     - The ring bench's activity_shift_pct, at most 0.019 % at every corner in the CI run of commit ec9c168
       (schematic) (row ring_activity, at most
       0.05 %), and prbs_corners: 0 errors at every corner in the seeded lane.
   * - L2
     - With doubled wire loads the fastest band reached 3.41 GHz at ss_hot and 3.82 GHz at ss_cold, and
       the slowest band at ff_cold was 3.76 GHz.
     - serious
     - The ring drives only its buffers, and its node and band capacitors were resized.
     - ring_low, ring_high and ring_overlap at every corner; the ring bench at wire_scale 2 (note on the
       ring's band range); the wired eye rows.
   * - L3
     - The ring moved 17 to 23 % at one sigma under mismatch, so about a third of seeds could reach
       4 GHz at every corner.
     - serious
     - The ring's current and swing set by resistor ratios, with large amplifier inputs and mirrors and no
       cross pair in the stages.
     - ``make ring-seeds`` (schematic): 2.53 % at three sigma, phase spacing 1.09 ps at one sigma; the seeded lane's
       pre-check.
   * - L4
     - A lane locked cold and warmed drifts about 11 % at fixed codes, past the DAC's reach.
     - serious
     - A 10-bit DAC that spans one band step, twice the drift and twice the band count error; the code
       saturates with a flag.
     - The ring bench's drift_pct and dac_span_spare_pct (rows ring_dac_span and ring_dac_lsb); the
       logic bench's drift_ramp, dac_carry and dac_saturation cases.
   * - L5
     - The fastest code reaches 5.5 GHz and more, while the divider ran to 5 GHz and the logic was timed
       at 1 GHz.
     - serious
     - The back end is simulated at the corner's fastest code, and the logic is timed at that clk1g raised
       by the three-sigma spread and 5 %.
     - The ring bench's max_freq_ghz; rows backend_top_clock, backend_top_clock_errors and
       backend_top_clock_fast_passives; the logic's constraints at 628.9 ps for clk_1g, which the
       pre-flow estimate (``make logic-timing``) meets with 139.7 ps of setup slack. The routed logic is
       timed by the flow, which is not built yet.
   * - L6
     - The latch held 219 mV of swing at ss_hot, its replica loop at the rail.
     - moderate
     - The latch's replica loop and tail were resized.
     - The sampler bench's latch_swing_mv at every corner (row latch_swing, 270 to 330 mV).
   * - L7
     - The phase detector's registers kept 8 ps of hold slack at ff_cold.
     - moderate
     - Delay cells in the phase detector's retiming path.
     - The backend bench's pd_hold_slack_ps at every corner (row backend_pd_hold, at least 20 ps).
   * - L8
     - The benches would have cost 16,000 to 20,000 CPU seconds, past 30 minutes on eight cores.
     - serious
     - Ring tables on the ring and its buffers alone, shorter beat records and fewer runs a point.
     - Every bench prints its CPU time, and the README gives each bench point's cost and the whole CI run's
       time. The offset, ring and model points still go over their target CPU in the CI runs, and stay listed.
   * - L9
     - A binary DAC's mid-code carry could leave a gap of 0.5 % beside the target under mismatch.
     - serious
     - The DAC's three top bits are unary.
     - ``make ring-seeds`` (schematic): largest code step 0.069 % at mean plus three sigma.
   * - L10
     - A fixed trim current grows 1.6 times in input-referred value from -40 to 125 C.
     - serious
     - The trim current tracks the gm of the latch's input pair.
     - The offset bench's frozen-code case at both temperature ends (row offset_temperature, at most
       12 mV).
   * - L11
     - A beat timed on clk_ref is off by up to 30 %.
     - moderate
     - Delta t and T are counted on clk_word over 64 beats.
     - The logic bench's eye_scan cases at +300 and -300 ppm.

The paper floorplan of the layout estimate (``make floorplan``, the page "Global wire estimate") placed
every block and routed every net between blocks as straight runs, at the kit's wire capacitance per
micrometre; its figures below are those of the present page. F1 to F4 are the estimates it raised; F5 was found while mending F1, and F6 and F7 when the
raised estimates were doubled.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The CMOS clocks c2 and c6 carried only the 0.15 fF of a local net, although c2 runs to the aligner,
       phase detector, divider and demultiplexers (2.98 fF on paper) and c6 to the aligner (2.14 fF). With
       the route on c2 the converter alone peaked at 0.47 V at the ring's top clock, and the back end lost
       6 bits there on ss_hot transistors with resistors and capacitors 15 % low.
     - serious
     - c2 carries 3.5 fF and c6 2.5 fF, and each converter drives its clock through three inverters into
       ten (the CMOS clock level).
     - The backend bench at every corner and at the fast-passives crossing (rows backend_top_clock,
       backend_top_clock_errors, backend_top_clock_fast_passives), and the lane bench.
       In the CI run of commit ed0bdef (schematic) each of these met its rows.
   * - F2
     - The aligned streams and the phase detector's votes carried 0.15 fF, against 1.96 fF and 2.75 fF
       on paper, because the votes run down to the proportional units at the corner of the ring's replica.
     - moderate
     - 2 fF on each aligned stream and 3 fF on each vote.
     - The backend bench's retiming and phase-detector slacks at every corner, and the lane bench.
       In the CI run of commit ed0bdef (schematic) each of these met its rows.
   * - F3
     - Each sampler output carried 2 fF, and the farthest row needs 2.32 fF on paper.
     - moderate
     - 2.5 fF, which the backend bench also puts on the converter that it characterises.
     - The sampler bench (clock-to-output), the backend bench and the lane bench.
       In the CI run of commit ed0bdef (schematic) each of these met its rows.
   * - F4
     - The 32 output bits to the logic carried no wire estimate (0.90 fF on paper).
     - minor
     - 1 fF on each, in the demultiplexers.
     - The backend bench's word checks and the lane bench.
       In the CI run of commit ed0bdef (schematic) each of these met its rows.
   * - F5
     - ngspice ignores a multiplier on a subcircuit of these devices, so the inverters written two, three
       and four wide in the demultiplexers and divider had been single gates in every run.
     - moderate
     - Those netlists carry no multiplier, so they read as simulated, and parallel gates are separate
       instances. The floorplan stops on any multiplier.
     - The floorplan's unit tests and its run on the netlists in the unit tests.
   * - F6
     - With the raised estimates doubled, the lane at ss_hot lost 9 of 144 bits, all in data0 and data1. The
       output latch's inverter drove both its keeper and the word's route, and flipped too slowly to let a
       write of 1 finish within the load0 window.
     - serious
     - The output bank has its own latch cell, with one inverter for the keeper and another for the word.
     - The lane bench at ss_hot and ss_cold with doubled wire loads (the PRBS rows).
       In the CI run of commit ed0bdef (schematic) each of these met its rows.
   * - F7
     - With the raised estimates doubled, the phase detector at ss_hot fell 6.9 to 19.6 ps short of its
       setup, with 9 wrong votes in one backend run, because each aligned stream had one 2-fin driver.
     - moderate
     - Each aligned stream is driven by two inverters in parallel.
     - The backend bench at ss_hot with doubled loads, outside CI: 6.7 ps of setup slack and no wrong vote,
       still under the plan's 20 ps, so that rule stays in ``signoff/pending``.

The whole specification was then built, and the trained lane was read as a designer reads it at a review:
netlists, benches, model, logic and their logs, with a clean-clone CI run. D1 to D10 come from the built
design and its pages, M1 to M5 from the plan's sections on supply, retraining, jitter and the clocking
modes. D4 and D5 are built. D1, M2, M4 and M5 are not closed yet: their fixes are the next parts of
the design (a ring that ignores the supply, the spread-spectrum modes and the carry's kick), and each
stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The ring's swing target is 3/7 vdd and its current comes from the reference, so a 5 mV step on vdd
       moves the ring about 0.65 %, three times the proportional path's reach, and the phase slips a UI in
       about 15 ns. Every bench has an ideal supply.
     - serious
     - Pushing of at most 0.01 %/mV to 10 MHz and 0.03 %/mV at 100 MHz, by a regulator or a swing taken
       from the reference; 10 mVpp of supply noise stated.
     - Open. The model bench measures the pushing at its corner and the model carries it: −0.104 to
       −0.125 %/mV at DC, −0.103 to −0.123 at 10 MHz and −0.030 to −0.090 at 100 MHz at ss_hot, ss_cold
       and ff_cold with both wire scales (model bench, clean clone of commit f0565aa, schematic). The
       logic bench's six cases with 10 mVpp of ripple at 1, 10 and 100 MHz on tt's and ss_hot's sets run
       in every CI and stand as listed misses until the sets carry the pushing. With a flat 0.11 %/mV the
       1 and 10 MHz cases slip, and with 0.03 %/mV every case keeps at least 0.416 UI (design note
       "Supply ripple on the trained lane"). A swing reference from two threshold flavours read −0.019 to
       +0.007 %/mV at DC in the ring bench and let the six cases keep 0.396 to 0.584 UI, but it was taken
       out again after the CI run of commit 9d3f871, where the seeded lane stopped at ff_cold with it
       (design note "Ring supply pushing", section "Status"). The ring bench prints the pushing rows, which
       stand in ``signoff/pending``.
   * - D2
     - After a drift flag a restart went through TRIM while the partner sent data, so the trims moved
       towards the code limits (up to 27 codes in the logic bench on the logic of commit 40abd9b).
     - serious
     - A restart keeps the trims and goes to BAND, CONTROL bit 4 asks for a new trim, and the trim search
       refuses a line with data with FAIL cause 6.
     - The logic bench's restart_on_prbs and trim_on_prbs cases on tt's and ss_hot's parameter sets:
       trims unchanged, FAIL with cause 6 at 0.52 us (RTL around the model, commit c82a21b).
   * - D3
     - The lane placed the transmitter on the edge samplers' instants, so with prop_en low it still gave
       0 errors in 141 bits at tt, and the PRBS rows could not see a dead proportional path.
     - serious
     - At tt the lane starts half a UI off with a preamble of the reckoned pull-in plus 16 UI, and prints
       the edge samplers' error at the preamble's start and end; an open-loop run must make errors.
     - The lane bench at tt (row prbs_typical): started −0.483 UI off, 192 UI of preamble, +0.158 UI at
       its end, 0 errors in 139 bits. ``make lane-open-loop``: 1 error in 139 bits. Both schematic,
       commit 24073f6, design note "The lane's start half a UI off". The thin margins of both stand in
       ``signoff/pending``.
   * - D4
     - No bench or model carries the ring's own phase noise, which may cost about 0.1 UI of margin.
     - serious
     - The model bench measures the ring's random walk from seeded noise sized by .noise, and the model
       carries it.
     - The model bench runs the ring with seeded noise sources sized from each device's .noise at its
       operating point, reads the walk to within 10 % at one sigma (0.76 to 0.89 ps per root cycle at
       ss_hot, ss_cold and ff_cold with both wire scales), and the model adds it to the ring's phase. The
       margin with the walk is 0.36 to 0.56 UI against 0.73 to 0.75 UI without it, with a tracked walk of
       1.8 to 2.7 ps rms, so the walk costs 0.19 to 0.38 UI, more than the 0.1 UI first reckoned (model
       bench, clean clone of commit f0565aa, schematic). The timing_margin rows take the figure with the
       walk. The model's tracked jitter is checked against a known walk in the unit tests. With the walk
       the model's pull-in case no longer locks at ss_hot and ff_cold (``model_pull_in_walk`` in
       ``signoff/pending``).
   * - D5
     - The margin row is built from nominal blocks: one offset for all samplers, no latch hysteresis, an
       assumed latency and equal up and down steps.
     - moderate
     - The seeded lane prints the margin on its own set; the model carries hysteresis and both steps; the
       latency is measured on transistors.
     - The model bench measures the up and dn units apart (+0.059 to +0.088 % and −0.040 to −0.101 % a
       unit), the latency from the sampling edge through the back end and the ring's units (2.19 to 3.14
       cycles) and the hysteresis (4 to 12 mV), and the model carries all three (model bench at ss_hot,
       ss_cold and ff_cold, clean clone of commit f0565aa, schematic). The lane bench prints the margin on
       its own seeded set (``margin_seeded_ui``) with its phase spacing, trimmed offsets, hysteresis and
       both steps.
   * - D6
     - The sampler bench clocked the latch from a 50 ohm sine, ten times stiffer than the clock_buffer
       that clocks it in the lane, so its aperture was optimistic.
     - moderate
     - The sampler bench clocks the sampler through a clock_buffer driven as a ring stage drives it, with
       the buffer's other loads.
     - Rows setup_hold and setup_hold_wired: 1 and 0 ps at ss_hot and ss_cold, 1 and 0 ps with doubled
       wire loads, against 1, 0, 2 and 0 ps from the sine (sampler bench, schematic, commit 321a375;
       design note "Sampler bench clocked through a clock buffer").
   * - D7
     - The fourth planted fault was missing, and a CTLE capacitor off by ten left 0.536 UI of margin.
     - serious
     - The ring's proportional up and dn units exchanged; the model takes the signed step from its ring
       measurement and runs to its end when its loop fails.
     - Fault ring_prop_swapped: the model bench missed timing_margin at the four corners with both wire
       scales (−0.032 to 0 UI, every acquisition case ending in FAIL) and ran to its end (model bench,
       schematic blocks, design note "Planted faults").
   * - D8
     - With resistors and capacitors 15 % low on ss_hot transistors the sampler lost two decisions in its
       race sweeps, and at the crossed corner's fastest ring code the routed logic missed clk_word by
       20.2 ps.
     - serious
     - The slave has a hold skew of its own, 0.24 vdd against the master's 0.142 vdd, so it is shut when
       the master opens; clk_1g is timed at the highest ring code of any corner or crossing.
     - Row latch_race_fast_passives: no decision lost at the crossing, and every sampler, offset, model
       and lane row met with the new slave (release run of commit 77f5107, schematic). The offset bench
       now solves its operating point with every slave open, because sixteen held slaves defeated the
       stepping at −40 C (design note "Master and slave latch open together on the ring's clock", with
       every attempt). The swing at that crossing, 253.0 mV, stays short of 270 mV
       (``latch_swing_fast_passives`` in ``signoff/pending``). clk_1g is constrained at 578.5 ps, from the ring's 6.4225 GHz at ss_cold with resistors and
       capacitors 15 % low (ring bench, commit a6760b5), raised by 2.531 % and 5 %; the PRBS bit count
       counts in three segments and keeps 555.0 ps, and the flow rows are met (flow bench, RTL of commit
       9517df5).
   * - D9
     - The datasheet gave the scan's DAC offset as 0.12 % (15 codes at tt), while the step is 0.042 %
       there; the reference current's tolerance was stated nowhere.
     - minor
     - The datasheet gives four codes (about 0.17 % at tt) and iref at 50 uA ±5 %.
     - The datasheet's sections on the eye scan and the ports. The ring bench runs iref at 47.5 and
       52.5 µA, and its drift d and the DAC span's spare include them.
   * - D10
     - The logic page set the scan at 15 codes (0.64 % at tt, not 0.12 %), and the datasheet did not rule
       out a ground-referenced transmitter, which leaves the front end without gain.
     - minor
     - Both pages corrected.
     - Documents only.
   * - M1
     - A data test on decisions near balance refused every retrim and most first trims, because noise
       flips a trimmed sampler's decisions.
     - serious
     - The test is made only with every trim at +40 and at −40 codes, and refuses when a sampler changes
       at both; a refused or abandoned search restores the last good codes.
     - The logic bench's trim_near_balance, retrim and trim_on_prbs cases on tt's and ss_hot's sets with
       the model's noise on: lock, at most one code moved, FAIL with cause 6 and trims kept (RTL around
       the model, commit c82a21b), and the trim search's unit tests.
   * - M2
     - The in-lane beat scan parks the ring four codes from the data, so a 5,000 ppm spread moves Δf
       through zero within a scan.
     - serious
     - In the spread modes the scan parks at least 0.7 % from the data's mean and times each beat.
     - Open: not built yet (``clocking_modes`` in ``signoff/pending``).
   * - M3
     - The proportional reach is 0.067 to 0.104 % a vote, below the first pre-check's ±0.2 %; from a
       quarter UI at ss_hot with 0.2 % against it the pull-in takes about 375 UI.
     - serious
     - Pre-check ±0.1 %, the reach printed per corner, and a model pull-in case on ss_hot's set.
     - The lane bench's pre-check (+0.020 % at tt, +0.041 % at ss_hot) and its reach (tt 0.204 % on PRBS,
       0.408 % on a 1010; ss_hot 0.137 % and 0.273 %), schematic, commit 24073f6. The model's pull-in
       case on ss_hot's set from a quarter UI with the ring 0.1 % against it locks within 140 UI on a
       1010 and 744 UI on PRBS7 (model, design note "Pull-in from a quarter UI").
   * - M4
     - The CI table booked the flow at 600 s against its measured 2,083 s and assumed perfect packing.
     - moderate
     - The table gives measured costs and targets, and names the flow as the first cut.
     - Open: the flow took 1968 CPU s at clk_1g 578.5 ps against its 900 s target (flow bench, commit
       9517df5, two attempts in the design note "Logic through the stock flow"), and each CI run's cost
       per point stands under ``bench_point_cost`` in ``signoff/pending``.
   * - M5
     - Under the spread the DAC code moves near the 511/512 carry; the mode, ripple and retraining cases
       ran only on tt's set.
     - minor
     - A step's phase kick across the carry printed by the ring bench; the cases run on tt and ss_hot.
     - The retraining cases run on tt's and ss_hot's sets (logic bench, commit c82a21b). The ring bench
       prints the phase kick of the step from code 511 to 512 (carry_kick_ps).
