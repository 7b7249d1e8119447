# Beat records that missed the error window

The sampler bench simulates only the part of each beat around the two passings of a data edge, so that
its six corner points fit CI's time. The first records were 96 cycles centred on the cycle in which the
data edge meets the clock's crossing. With the sine clock and the latches' hold skew, the latch decides
well before that crossing, and in the first sign-off run of that change the ss_cold record ended before
its window, so the bench stopped with "errors reach its edge".

Single 240-cycle records, run outside CI, put the window 21 to 26 cycles after that meeting at ss_hot,
45 to 49 at tt and ss_cold, and 61 at ff_cold. At 0.5 ps a cycle the latch decides 10 to 31 ps before the
crossing of the bench's sine clock. The records are now 128 cycles long, with the meeting 23 cycles in. Every
window found then lies 28 cycles or more inside the guard band of 16 cycles at either end, and the bench
still fails where errors reach that band.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
