# Eye scan error window

The in-lane scan must report setup plus hold within 15 % of the model's aperture. The model decides at
random wherever the sampler's input crosses zero within half the aperture of its instant, and decides
cleanly elsewhere.

The first scan took the window of each beat as the span from the first to the last change of decision,
as the sampler bench does on its noiseless transistors. On the model that span is biased low: a random
window of W cycles starts to change on average one cycle late and stops one cycle early. A Python run of
the model alone with a synthetic parameter set (2 ps aperture, 3.4 cycles a window) gave a mean span of
1.57 cycles over 1126 beats.

The scan now counts the changes N in each burst instead. Each of the W + 1 pairs of neighbouring
decisions around the window changes with probability one half, so 2N − 1 is the window without bias.
The same Python run gave 3.34 cycles against 3.40. These attempts were then run in the logic bench:

| attempt | beats | ring offset | result against the aperture |
|---|---|---|---|
| changes, synthetic set, 2 ps | 64 | 0.24 % | 1.62 and 2.00 ps at −300 and +300 ppm, one miss |
| changes, synthetic set, 2 ps | 256 | 0.24 % | 1.81 and 1.94 ps |
| changes, synthetic set, 2 ps | 256 | 0.12 % | 2.00 and 1.94 ps |
| changes, typical set, 1 ps | 256 | 0.12 % | 0.96 and 0.98 ps |

With 64 beats the spread of one scan is about 8 %, so a miss of 15 % came at two standard deviations.
With 256 beats and a window of about three cycles it is about 4 %. The beat period is still timed over
every beat, so the scan times T over 256 beats, not the 64 that were first planned.

Two faults of the read-out were found on the way. The bench read SETUP_HOLD 100 ns after the scan, while
the serial divider needs 33 reference cycles, and read 0. STATUS bit 13 now shows the divider at work.
The result was first kept in 1/16 ps, which rounded 0.96 ps down to 0.94 ps. It is now kept in 1/256 ps.
