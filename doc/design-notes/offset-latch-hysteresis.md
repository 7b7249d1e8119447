# Sampler threshold follows its last decision

The offset bench finds each sampler's threshold by searching the input at which its decisions turn. Its
first search was a plain successive approximation, which assumes a single threshold, and its results
depended on the path the search took. A staircase of 1.5 mV steps on one seed (offset bench prototype at
tt, schematic, with the first trim DAC) turned the sampler from 1 to 0 at -21.5 mV at the sampler input
on the way down and from 0 to 1 at -15.9 mV on the way up.

The latch is biased towards hold, so part of its last decision is still on its outputs when it
regenerates again. After a 0 it needs a higher input to decide 1 (the rising edge), and after a 1 a lower
input to decide 0 (the falling edge). The model bench found the same effect on a slow ramp (design note
"Sampler threshold depends on the direction of the input"). Between the two edges the sampler keeps its last
decision. On an idle line the logic's trim search therefore stops where one edge crosses zero, and up to
half the band stays in the residual besides the trim step.

## How the bench measures it

The bench searches both edges of every sampler at once. After each decision edge the transient pauses,
and the decision narrows the edge that the latch's previous state tested: a decision after a 0 moves the
limits of the rising edge, one after a 1 those of the falling edge. The next input is the middle of the
limits that the new state tests. Where that edge is already known to under half the width of the other,
the input goes a quarter width beyond it, which turns the latch over so that the next cycles test the
other edge. The offset is the middle of the two edges and the hysteresis their distance, both referred to
the sampler input through the seed's own CTLE stage. The trim model keeps both edges, so the search in
Icarus sees a sampler that keeps its state inside the band, as the transistors do.

Two more effects set the bench's timing. An input that steps while the master tracks can turn a latch
whose band holds the new input: after -50 mV at the stage input, an input of 0 gave a 1 although the latch
had decided 0, while the same input after an input of 0 gave 0. The bench therefore sets each new input
45 ps after the decision edge, while the master still holds, and the input settles before tracking
starts. Decisions further back move an edge by about 0.1 mV through the stage's slow settling, so the
bench lets an edge span conflicting inputs up to 0.5 mV apart, and fails on anything wider as memory of
more than the last decision.

## Result

With the trim DAC that acts only while the master tracks, the hysteresis at code 0 over the sixteen seeds
and the worst residual after trim were (offset bench, schematic, through signoff sim):

| corner | hysteresis at code 0 | worst residual after trim |
|---|---|---|
| tt, 25 C | 2.5 to 5.2 mV | 3.6 mV |
| ss_hot, 125 C | 1.6 to 3.0 mV | 3.1 mV |
| ss_cold, -40 C | 1.3 to 2.9 mV | 2.3 mV |
| ff_cold, -40 C | 3.7 to 8.5 mV | 6.5 mV |

Where the band is wide, the search's end depends on the state the sampler holds at each trial, so two
codes that differ by two steps can both end a search. At tt seed 16 was trimmed to -7 at 125 C, where -4
and -5 hold zero inside the band, and it read -7.1 mV at -40 C with that code. A latch whose cross pair is
off while it tracks would remove this part of the residual and halve the cycles that the bench spends on
each search. A search whose last steps approach the crossing from both states and keep the middle code
would remove it as well.
