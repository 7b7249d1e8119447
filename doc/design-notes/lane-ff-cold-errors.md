# Bit errors at ff_cold

At ff_cold the transistor lane made 6 errors in 178 compared bits, while its eye at the sampler inputs was
152 mV by 0.82 UI and the ring's pre-check put it within 0.01 % of its target. The errors fall on all four
data samplers (stream positions 0, 1, 2 and 3 of the word) at different times, so they do not come from one
retiming path. The recovered sampling phase is the first suspect: the proportional path and the sampler
clock-to-q are both fastest at ff_cold.

The cause is not found yet, and the row stands in the pending list. The next run should write the ring
phase against the data crossings over the PRBS period to see where the samplers decide.
