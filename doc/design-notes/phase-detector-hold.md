# Hold slack at the phase detector's registers

With TSPC flops the clock-to-q fell from about 27 ps to 11 to 17 ps, so the aligned word now changes only
11.4 ps after c2 at the phase detector's register inputs at ff_cold. Against that flop's 3.3 ps hold
requirement this leaves about 8 ps of hold slack, under the 20 ps that the plan asks of every retiming edge.
The block still works at all four corners in its own bench.

A regular-Vt output stage in the flop added only 1.1 ps and was reverted. A two-inverter delay on each
phase detector input, or a slower flop in the aligner, is the fix that remains. It is not built, and the
miss stands in the pending list.
