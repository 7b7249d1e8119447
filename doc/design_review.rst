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
     - The lane bench's pre-check on the lane's own ring at the chosen codes, printed in its log. The
       seeded lane and in-lane offsets are not built yet.
   * - R2
     - Binary band search keeps a band that brackets the target. For about a third of target positions
       the DAC then ends at code 0 still 0.5 % off, and lock times out on a good ring.
     - serious
     - Keep the nearer of the two bracketing bands, and step the band when the DAC search ends at a code
       limit.
     - None yet. The logic and its cocotb bench are not built.
   * - R3
     - A first DAC window of 32 counts decides the top bit with 3 % error, and binary search keeps that
       error, ending up to 45 MHz off.
     - serious
     - No window shorter than 128 cycles, the last two of 512.
     - None yet. The logic is not built.
   * - R4
     - The model's tracked 1e-12 eye was compared with the noiseless 127-bit transistor eye, which differ
       by 38 % with a perfect model.
     - serious
     - The agreement rows use a noiseless, untracked model eye over the same bits, codes and offset.
     - None yet. The model is not built.
   * - R5
     - The in-lane beat scan took the frequency offset from the reference while the beat is against data
       up to 300 ppm away, so a 10 ps sampler could read anywhere from 1 to 19 ps.
     - moderate
     - The logic times the beat period itself and reports 62.5 ps times the window over the period.
     - None yet. The logic is not built. The transistor beat bench times its own beat from the known
       source frequencies.
   * - R6
     - With 0.5 ps a vote and 2.5 cycles of latency the limit cycle spans 7 to 12 ps, and the margin falls
       to 0.08 UI.
     - serious
     - 0.1 % (0.25 ps) a vote, 6 ps of dither in the budget, and 160 UI of 1010 preamble.
     - The ring bench prints the proportional step. The model's dither figure is not built yet.
   * - R7
     - A 6-bit trim cannot keep both a 3 mV step and a 60 mV range from -40 to 125 C.
     - moderate
     - The trim is 7 bits signed.
     - The trim DAC is 7 bits signed. The offset bench that prints step and range is not built yet.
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
     - None yet. The seeded ring sweep is not built.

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
     - Still open. The ring bench does not yet measure the drift at fixed codes, and the logic is not built.
       Both are listed in ``signoff/pending``.
   * - S2
     - The ring is not limited at the top. Its fastest code runs at 5.2 to 5.45 GHz at tt, ss_cold and
       ff_cold, so clk1g reaches about 1.36 GHz during band search, while the logic is timed at 1 GHz. A
       missed count reads as a slow ring and the search never locks.
     - serious
     - The ring bench prints the highest frequency of any code at each corner (``max_freq_ghz``). The divider
       was simulated at 5 GHz at ff_cold and at 4.6 GHz at ss_hot and ss_cold, and divides correctly.
     - The ring bench's ``max_freq_ghz``. Not yet covered: the divider at 5.28 GHz at ss_cold and 5.45 GHz at ff_cold, and the
       logic's timing at the highest clk1g, because the logic and its flow are not built. Both are listed.
