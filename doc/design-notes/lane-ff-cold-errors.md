# Bit errors at ff_cold

At ff_cold the transistor lane made 6 errors in 178 compared bits, while its eye at the sampler inputs was
152 mV by 0.82 UI and the ring's pre-check put it within 0.01 % of its target. The errors fell on all four
data samplers at different times, so they did not come from one retiming path.

A rerun of that lane deck outside CI wrote the ring phases, the sampler outputs and the aligner outputs.
The recovered sampling phase sat at the eye centre, and every data sampler had decided every bit
correctly against its analog input. The aligner outputs already held the six errors. The samplers'
outputs sometimes changed again just after the falling clock crossing, when master and slave latch were
both partly open (see the note on the latch race).

With the latches biased towards hold, the lane at ff_cold made 0 errors in 143 bits (`signoff sim ... lane
--corner ff_cold --at wire_scale=1`, outside CI), with an eye of 153 mV by 0.82 UI.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
