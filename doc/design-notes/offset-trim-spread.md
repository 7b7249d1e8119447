# Trim step differs tenfold between samplers

The trim DAC takes its unit from the difference of two currents of a replica of the latch's input pair,
so that its step follows the latch's gm over temperature (design note "Trim step grew with
temperature"). That difference is small beside the two currents it comes from, and each reaches
the unit through mirrors of a few fins, so the mismatch of the replica and of its mirrors sets the unit of
each sampler. On the offset bench's sixteen seeds the step, taken from code 0 to code -16 or 15 and
referred to the sampler input, spread as follows (offset bench, schematic, through signoff sim):

| corner | smallest step | mean step | largest step | smallest reach at -64 or 63 |
|---|---|---|---|---|
| tt, 25 C | 0.25 mV | 1.47 mV | 2.27 mV | 11 mV |
| ss_hot, 125 C | 0.28 mV | 1.27 mV | 1.87 mV | 16 mV |
| ss_cold, -40 C | 0.15 mV | 1.28 mV | 1.93 mV | under 5 mV |
| ff_cold, -40 C | 0.26 mV | 1.62 mV | 2.56 mV | 12 mV |

Seed 3 has the smallest step and the smallest reach at every corner. At ss_cold its trim moves the
decision by less than the end code search resolves, about 5 mV. Seeds 2 and 9 reach 41 to 75 mV at the
end codes, about the plan's ±60 mV. The step's spread is about a third of its mean at one sigma, twice the
16 % that the replica pair's own offset gives, with one sampler whose unit nearly vanishes.

In this seed set the weak trims met small offsets: seed 3 needs only 2 mV of trim, so every residual after
trim stayed within the specification's 12 mV. A sampler with seed 3's trim and a 10 mV offset would keep
its offset. The plan's reach of ±60 mV at every corner is therefore missed at every corner run, while the
trimmed offset is met.

The step would spread less if the unit depended less on a difference of mirrored currents, for example
with more fins in the replica's copies and in the mirror that turns the smaller copy around, or with a
unit that adds a gm-tracking part to a fixed one instead of subtracting two large currents. The trim
bench's own runs, on the nominal sampler, do not show this spread, since it comes from mismatch alone.
