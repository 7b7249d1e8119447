# Training the seeded lane

The lane bench brings up one seeded lane the way the logic brings up the chip. It measures the lane's own
ring and samplers on their seeded instances, builds a model parameter set from those figures, lets the
real logic acquire and trim on that model, checks the ring at the logic's codes, and only then runs the
whole transistor lane with those codes. The bench never corrects a code that the logic found.

## Mismatch

Every FinFET of every deck gets a threshold offset (DELVTRAND) drawn from the seed and the device's
hierarchical instance path, so a device carries the same offset in every deck that holds it. The reduced
decks keep the lane's top instance name (`Xlane`) and every inner instance name, so their draws are the
whole lane's own. The sigma is the corner's vth_sigma, 20 mV for one fin over the square root of the fin
count. signoff gives a row without samples no seed, so the bench draws from its own fixed seed 1 unless
`SIGNOFF_SEED` is set. Each deck prints the count of seeded FinFETs and the seed (about 900 in the reduced
lane, about 1700 in the whole lane). The model's own front-end, channel and sampler figures come from the
model bench's decks, which stay nominal as the model bench runs them, so the model differs from the
transistors by the front end's mismatch as well as by its own approximations.

## Steps

The reduced lane is `rx_lane` without its aligner, phase detector, divider and demultiplexers. Each net
that one of them read gets one CMOS inverter as its gate load, and the proportional votes and the
sampler outputs become ports that the bench drives and reads. The ring therefore runs with its four
clock buffers, its eight samplers and their converters, as in the whole lane.

| step | deck | result | CPU at tt |
|---|---|---|---|
| ring table and offsets | reduced lane, 13.8 ns | every band at mid code, the proportional step as the units switch and held, the clock spacing, each sampler's offset and trim step | 149 s |
| model blocks | the model bench's front end and sampler decks, no mismatch | pulse response, stage curves, noise, aperture, clock to output | 44 s |
| static codes | reduced lane, three runs at codes 0, 512 and 1023 | the band nearest the target with the samplers at rest | 111 s |
| training | the logic in Icarus around the model (case `acquire_band0_plus300`) | band, DAC and the eight trims | 4 s |
| pre-check | reduced lane at the codes, 3.6 ns | ring frequency, sampling instants | 60 s |
| whole lane | `rx_lane` behind channel14, 14 ns (27 ns at tt) | errors, bits, eye, energy, edge error, votes | 362 s |
| model eye | the model's noiseless, untracked eye | agreement in height and width | under 1 s |

The CPU times are from the tt run before the final one (730 s in all, against 513 s for the final run on a
quieter machine), before the held units and the half-UI start were added. The logic's band search keeps the band
nearest the target at mid code, so only that band is measured again at static codes, and the other bands
take its fractional reach.

The ring's bias loops take about 3 ns from the start state to settle, while a change of band settles
within two ring cycles. At ss_hot with doubled wire loads the ring runs 0.5 % slow at 1 ns and 0.1 % slow
at 2.2 ns. Every mid-code reading and the pre-check's frequency are therefore taken after 3 ns. While the
samplers are searched, the ring also runs 0.1 to 0.2 % faster than with the samplers at rest (ss_cold with
doubled wire loads), so the nearest band's mid code is read again in a run of its own. The end codes are
read from 1.1 ns, because they only set the DAC's slope: a slope a few per cent off moves the frequency
by about 0.05 % at 50 codes from mid code. A change of DAC code does not settle within a segment, so each
code has its own run.

## Sampler offsets

The eight samplers share one front end, so a sweep of the input cannot find each threshold. Each sampler
is searched on its own trim code instead, with the line idle. The transient pauses four times a ring
cycle, reads every sampler whose clock rose 60 ps to a quarter cycle earlier, and sets its next code
while its master holds. The latch's hysteresis (21 to 27 mV in the final tt run) splits each threshold into two
edges, so the search takes both: after a 0 the decision tests the rising edge R, after a 1 the falling
edge F. The middle code (R + F) / 2 is where the logic's search, which counts ones over many decisions,
also ends. Each edge must be known to four codes or better after 24 cycles.

The latch remembers a little of how hard it decided before, not only what, so a decision taken after a
far code can contradict a later one at the same code. A decision that contradicts the tested edge's
limits therefore keeps its own code as the new limit and moves the other limit four codes away, and the
analysis takes an edge that the decisions put on both sides of up to two codes as lying between them.
A wider contradiction fails the point.

After 24 cycles the transmitter steps by 100 mV open-circuit, about 23 mV at the sampler inputs, and 14
more cycles search R again. The sampler's trim step is that input step over R's move in codes (0.9 to
1.2 mV in the final tt run), and its offset at the sampler input, the CTLE's own offset included, is the middle
code times the step. The model takes one trim step, the median of the eight, and gives each sampler the
offset of its middle code at that step, so the logic on the model ends on each sampler's own middle code.

## Pre-check

Before the long run, the reduced lane runs 3.6 ns at the logic's band, DAC and trims, with the votes
held at zero. Between 3 and 3.6 ns the ring must run within ±0.1 % of 4 GHz × (1 + 300 ppm), 4.0012 GHz, or the
point fails. The log prints the proportional path's reach beside that error: the step of one vote times
two votes a cycle on PRBS and four on a 1010, both with the units read as they switch and with them held
for 2.4 ns (see the design note "The lane's start half a UI off").

## Start and preamble

The pre-check starts the same seeded ring from the same start state at the same codes, so its clock
crossings predict those of the whole lane. It sends a burst of 1010 and PRBS7 at 1.05 times the data rate
through the channel, whose edges reach the samplers in its second half and sweep across every sampling
instant. The delay from clock crossing to sampling instant that explains the most decisions of the burst
gives the samplers' instants (up to 5 % of the decisions may disagree, because the samplers' own delays
differ by about a picosecond). The burst's 1010 gives the delay from a bit boundary to the data crossing
at the sampler inputs. From these the bench finds the transmitter start that puts the preamble's
crossings on the edge samplers' instants.

At every corner but tt the transmitter starts there and sends 32 UI of 1010. At tt through channel14 it
starts half a UI later, and the preamble is the pull-in from half a UI plus 16 UI, so the proportional path
must pull in on the transistors before the PRBS period. The design note "The lane's start half a UI off"
gives the pull-in, the edge samplers' error at the preamble's start and end, and the open-loop run.

## Model eye

The model's eye is its noiseless, untracked eye over the same bits, the same preamble and flush,
the same codes and +300 ppm, folded at the transmitter's UI as the transistor eye is. The bench prints
|model − transistors| / transistors for height and width.

## Results

Each figure comes from `signoff sim signoff/revolvingphase.toml lane --corner CORNER --at wire_scale=W`,
on the schematics, seed 1. The ss_cold point with doubled wire loads was run on the bench before its
pre-check was cut from 4 to 3.6 ns, and was not run again. Bits are the PRBS7 bits compared after the preamble. A run of this length proves no low
error rate, and ngspice adds no noise. These runs placed the data at every corner with 32 UI of preamble
and held the ring to ±0.2 %; the design note "The lane's start half a UI off" gives the tt and ss_hot
points of the present bench.

| corner | wire_scale | pre-check | band, DAC | errors in bits | eye | energy | model error, height and width | CPU | bench |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | +0.019 % | 3, 464 | 0 in 141 | 219 mV, 0.832 UI | 0.86 pJ/bit | 2.2 %, 7.7 % | 513 s | final |
| ss_hot | 1 | +0.041 % | 3, 509 | 0 in 140 | 227 mV, 0.844 UI | 0.70 pJ/bit | 0.8 %, 8.1 % | 641 s | final |
| ss_cold | 1 | +0.043 % | 4, 504 | 0 in 144 | 298 mV, 0.860 UI | 0.67 pJ/bit | 4.0 %, 4.2 % | 634 s | final |
| ff_cold | 1 | −0.002 % | 3, 488 | 0 in 141 | 161 mV, 0.828 UI | 1.13 pJ/bit | 10.6 %, 8.2 % | 700 s | final |
| ss_hot | 2 | +0.066 % | 0, 483 | 0 in 144 | 227 mV, 0.844 UI | 0.70 pJ/bit | 0.6 %, 8.1 % | 465 s | final |
| ss_cold | 2 | +0.030 % | 2, 514 | 0 in 144 | 298 mV, 0.860 UI | 0.68 pJ/bit | 3.9 %, 4.2 % | 823 s | 4 ns pre-check, read from 3 ns |
CPU time is the bench's own count of its process and its children, and it moves by up to a factor of
two with the load on the machine.

## Faults met on the way

- The first decision that the search read at its first pause came from a clock crossing before the
  search started, and the analysis left it out, so it lost the one decision that bounded an edge. The
  analysis now starts a quarter period and the read delay before the first pause.
- At ss_hot a change of the period's estimate between two pauses put one clock crossing in the window of
  both. The second read booked the same decision against the code just set, and the search closed on a
  wrong edge. Each sampler now keeps the time of the last crossing it was served for and is served once
  a crossing.
- The first ring table was read from 1.1 ns, before the bias loops settled. At ss_hot with doubled wire
  loads it put band 0 at mid code 0.33 % too slow (4.0310 against 4.0443 GHz settled), the logic chose
  its code on that, and the pre-check read +0.24 % between 1.2 and 2.6 ns, outside ±0.2 %. The table and
  the pre-check now read the ring after 3 ns, and the same point's pre-check reads +0.07 %.
- With the table read after 3 ns, ss_cold with doubled wire loads still passed its pre-check at only
  −0.170 %. Its band 2 read 3.9939 GHz at mid code during the search, while a reduced-lane run outside
  the bench, with the samplers at rest and zero trims, read 3.9928 GHz at code 515, three codes higher.
  The nearest band's mid code now comes from a run at rest.
- With the latches' hold skew raised to 0.2 vdd, their hysteresis grew to about 20 codes, and at ss_cold
  with doubled wire loads two edge samplers decided 1 at code −1 once, early in the search, and 0 there
  every time after. The search kept −1 as a known limit and tested that one code to its end, so the
  falling edge stayed open. The search now widens a contradicted limit, and runs 24 cycles, not 20.
- ngspice once exited 1 after a complete run of the end-code deck at ff_cold. The same deck run again
  exited 0 with the same log and table, so the bench runs a deck a second time after a non-zero exit, and
  a second failure stands.
- At ff_cold the search run has stopped on "timestep too small" at node iref near 5.2 ns, as the
  sampler's beat run did at a 2 ps maximum step (design note "Beat run stalled at ff_cold"). The bench
  then runs that deck again at a 1 ps maximum step, which cost 130 to 310 CPU seconds more in two runs.
- A flush of 24 bits instead of 32 left too few PRBS bits behind the back end's latency at the end of
  the record, so the comparison found no 127-bit alignment without errors and settled on a wrong one
  (64 errors in 144 bits at tt and ff_cold, with the clock on the data crossings). The flush is 32 bits.
- A 1010 crossing lies once a UI, so the delay from bit boundary to crossing is known only modulo one UI.
  Taking the first crossing after each boundary wrapped at 0 and 1 UI when the delay lay near a whole
  UI, and duty-cycle distortion put rising and falling crossings on either side. The delay is now the
  mean on a circle of one UI.
