# Beat records that missed the error window

The sampler bench simulates only the part of each beat around the two passings of a data edge. The first
records were 96 cycles centred on the cycle in which the data edge meets the clock's crossing. With the
sine clock and the latches' hold skew, the latch decides well before that crossing, and in the first
sign-off run of that change the ss_cold record ended before its window, so the bench stopped with "errors
reach its edge". Records of 128 cycles with the meeting 23 cycles in then covered windows found 21 to 61
cycles after the meeting, at 0.5 ps a cycle 10 to 31 ps before the crossing.

A fixed placement breaks again whenever the latch, its bias or its clock moves the decision. The bench now
finds the window first. For each data edge it runs 18 cycles of a coarse beat at fCK/2 + 40 MHz, where the
edge comes 5 ps earlier each cycle, from 15 ps after the crossing to 70 ps before it. The slip in that
record gives the edge's position at the sampling instant to within half a step, and the fine record of 64
cycles at fCK/2 + 4 MHz is then placed with that position in its middle. The fine record keeps 8 cycles
of guard at either end and fails where errors reach it, and it fails on a window wider than 24 cycles
(12 ps), which leaves 12 cycles either side for the coarse step.

The rising and falling data edges can slip up to 5 ps apart (ss_hot), so each has its own coarse run. In
the last runs of every corner, with and without doubled wire loads, the windows lay between cycles 29 and
38 of the 64 (sampler bench, signoff sim, schematic). The coarse runs put the sampling instant 20 to 37 ps
before the crossing: about 21 ps at ss_hot, 31 ps at tt and ss_cold and 36 ps at ff_cold.
