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

The bench searches both edges of every sampler at once. After each decision edge the transient pauses, and
the decision narrows the edge that the latch's previous state tested: a decision after a 0 moves the
limits of the rising edge, one after a 1 those of the falling edge. The next input is the middle of the
limits that the new state tests, after each edge's limits are narrowed by the other's: the falling edge
lies below the rising one, by at most 100 mV at the stage input, and an end of one edge that no decision
set takes the other edge's bound when the edges are read. Where that edge is already known to under half
the width of the other, the input goes a quarter width beyond it, which turns the latch over so that the
next cycles test the other edge. The offset is the middle of the two edges and the hysteresis their
distance, both referred to the sampler input through the seed's own CTLE stage. The trim model keeps both
edges, so the search in Icarus sees a sampler that keeps its state inside the band, as the transistors do.

Two more effects set the bench's timing. An input that steps while the master tracks can turn a latch
whose band holds the new input: after -50 mV at the stage input, an input of 0 gave a 1 although the latch
had decided 0, while the same input after an input of 0 gave 0. The bench therefore sets each new input
45 ps after the decision edge, while the master still holds, and the input settles before tracking
starts. Decisions further back move an edge by about 0.1 mV through the stage's slow settling, so the
bench lets an edge span conflicting inputs up to 0.5 mV apart, and fails on anything wider as memory of
more than the last decision.

## Result

With the trim DAC whose unit is a diode voltage across a resistor and the hold gate 0.14 vdd above the
track gate, the hysteresis at code 0 over the sixteen seeds, the worst residual after trim, and the worst offset read at one temperature end with the
codes found at the other were (offset bench, schematic, through signoff sim):

| corner | hysteresis at code 0 | worst residual after trim | worst with frozen codes |
|---|---|---|---|
| tt, 25 C | 2.7 to 4.9 mV | 2.4 mV | 4.0 mV |
| ss_hot, 125 C | 2.4 to 3.8 mV | 2.5 mV | 3.6 mV |
| ss_cold, -40 C | 1.1 to 3.2 mV | 2.2 mV | 3.5 mV |
| ff_cold, -40 C | 3.6 to 8.0 mV | 4.2 mV | 5.8 mV |

The first DAC that acts only while the master tracks gave 3.6, 3.1, 2.3 and 6.5 mV after trim, in the
same order. The residual at ff_cold still exceeds the 4 mV design target, because up to half of the band
stays in it.

The hold gate now sits 0.2 vdd above the track gate, which clears the race with fast passives at ss_hot.
The band grew two to three times with it, and the residuals with it (offset bench, schematic, through
signoff sim, same trim DAC):

| corner | hysteresis at code 0 | worst residual after trim | worst with frozen codes |
|---|---|---|---|
| tt, 25 C | 10.5 to 15.8 mV | 7.8 mV | 9.6 mV |
| ss_hot, 125 C | 7.6 to 11.6 mV | 6.4 mV | 7.9 mV |
| ss_cold, -40 C | 6.5 to 11.7 mV | 6.7 mV | 7.9 mV |
| ff_cold, -40 C | 18.5 to 25.6 mV | 10.4 mV | 12.0 mV |

At ff_cold the frozen codes read 12.01 mV at 125 C, just past the 12 mV of the offset_temperature row,
and the trimmed offset is 10.4 mV against the specification's 12 mV. Both come from the band, not from
the trim's step, which spreads by 2 to 4 % between seeds and moves by at most 6 % from -40 to
125 C.

## Attempts to remove it

The hold bias causes the band. The hold gate sat 0.14 vdd above the track gate (design note "Master and
slave latch open together on the ring's clock"), so the hold switch still carries part of the tail at the
peak of the tracking phase, and the cross pair keeps feeding back the last decision while the data pair
tracks. A staircase of 0.5 mV steps, up and back down, on one nominal sampler at ff_cold and code 0
(outside CI) measured the band at the sampler input for each change of the latch's clock switches:

| latch | band at ff_cold | sampler bench |
|---|---|---|
| both switches lvt 40 fins, hold gate 0.14 vdd above track | 10.0 mV | met at every corner |
| hold switch rvt | 0.5 mV | 2 decisions lost to a race at ss_hot, 4 with doubled wires |
| both switches rvt | 3.0 mV | swing 262 mV at ss_hot, under 270 mV (run with an earlier trim DAC) |
| hold switch rvt 48 fins, hold gate 0.2 vdd above track | 4.0 mV | met at every corner |

The rvt hold switch cuts the hold side's share while the latch tracks, but on its own it undoes the hold
bias that stops the race. The last row keeps the race margin with a larger gate offset: no decision lost
in either race sweep at tt, ss_hot, ss_cold and ff_cold, setup plus hold 0 to 1 ps, clock to q 24.0 to
29.5 ps against 26.3 to 32.5 ps, and held swing 277.5, 296.5, 304.9 and 318.1 mV at ss_hot, ss_cold, tt
and ff_cold (sampler bench, schematic, through signoff sim with the latch netlisted outside the tree).
It was not adopted. The offset bench's sixteen slices found no operating point at ff_cold and -40 C with
it, in gmin stepping, source stepping or the transient operating point, and a node set that put every
latch in one state did not help (operating point alone, outside CI). Its other corners stopped where the
step code search left a rising edge open, which the bench now closes from the falling edge. The lane
holds the same latch and would meet the same operating point at ff_cold, and its own benches were not run
with the change. A start-up that fixes each latch's state before the operating point, or a hold bias
that the master and slave take separately, would be the next step.

Where the band is wide, the search's end depends on the state the sampler holds at each trial, so two
codes that differ by two steps can both end a search. At tt seed 16 was trimmed to -7 at 125 C, where -4
and -5 hold zero inside the band, and it read -7.1 mV at -40 C with that code. A latch whose cross pair is
off while it tracks would remove this part of the residual and halve the cycles that the bench spends on
each search. A search whose last steps approach the crossing from both states and keep the middle code
would remove it as well.

## With the hold skew back at 0.142 vdd

The hold skew of 0.2 vdd that cleared the race at the fast-passives crossing widened the band to 18 to
26 mV, and the frozen-code case then read 12.01 mV at ff_cold against its 12 mV row. The latch went back
to 0.142 vdd (see the note on the latch race), with the bias cell's replica of a latch in hold and the
diode-referenced trim DAC kept. The offset bench through signoff sim, on the schematics, then gave:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset before trim | 11.80 mV | 10.85 mV | 10.86 mV | 11.98 mV |
| offset after trim | 2.36 mV | 2.79 mV | 2.23 mV | 4.79 mV |
| frozen codes, other temperature end | 4.23 mV | 3.85 mV | 3.85 mV | 5.70 mV |
| largest hysteresis | 3.80 mV | 3.82 mV | 2.02 mV | 7.14 mV |
| trim step, mean and spread at one sigma | 1.40 mV, 2.7 % | 1.41 mV, 3.9 % | 1.45 mV, 4.8 % | 1.36 mV, 3.9 % |
| smallest reach | 84.8 mV | 72.9 mV | 84.1 mV | 83.7 mV |
| CPU | 413 s | 310 s | 333 s | 319 s |

The residual at ff_cold stays above the 4 mV design target, from the band that remains there.
