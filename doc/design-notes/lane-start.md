# The lane's start half a UI off

At tt through channel14 the lane bench starts the transmitter half a UI from the edge samplers' instants,
so the edge samplers begin at the eye centres and the data samplers on the crossings. The proportional
path must then pull the recovered clock in during the 1010 preamble, before the PRBS period whose bits
are compared. A lane whose proportional path is dead or reversed cannot do that, so the PRBS rows at tt
see it. The other corners and the 17 dB channel keep the placed start of the design note "Training the
seeded lane" and 32 UI of preamble, which hold their CPU time.

## Reach and pre-check

The pre-check holds the seeded ring within ±0.1 % of 4.0012 GHz at the logic's codes. The bench prints
the proportional reach beside it, as the ring's step for one vote times two votes a cycle on PRBS and four
on a 1010. The step is read twice in the search run at band 4: as the four up and four down units switch
(the step that the model bench and the acquisition use), and with them held on for 2.4 ns each way and read
over the last 1.2 ns.

| corner | pre-check | step as switched | held step | reach on PRBS | reach on a 1010 |
|---|---|---|---|---|---|
| tt | +0.020 % | 0.1021 % | 0.0767 % (0.75) | 0.204 %, held 0.153 % | 0.408 %, held 0.307 % |
| ss_hot | +0.041 % | 0.0683 % | 0.0652 % (0.95) | 0.137 %, held 0.130 % | 0.273 %, held 0.261 % |

The held step is nearer to what a pull-in sees, because a pull-in keeps the votes on for many cycles. It
is still more than the transistors deliver. Read from its own clocks, the tt lane's ring ran 0.19 to
0.28 % above its pre-check frequency while it pulled in, against 0.408 % from the switched step and
0.307 % from the held one, and the detector's up pulses were on for at most 91 % of the time. The model
bench takes the switched step, which overstates the pull-in rate at tt by about half. In lock on PRBS,
where the votes change every few cycles, the switched step is the nearer one.

## Placement

The start is found from the pre-check, which runs the same seeded ring from the same start state at the
same codes. Its burst of 1010 and PRBS7 at 1.05 times the data rate now runs through the channel, as the
whole lane's data do. The delay from each of the burst's bit boundaries 8 to 19 to its zero crossing at the
sampler inputs gives the data crossings. The first boundaries are left out, because the first crossings
after the idle line come up to 8 ps late while the channel leaves its long run of ones. The sampling
instants are the clock pairs' crossings plus the offset that explains the most decisions of the burst. The
transmitter then starts so that the preamble's crossings fall on the edge samplers' instants, and at tt
half a UI later.

The model's pulse response put the crossings 58.8 ps after the boundaries, modulo one UI, while the tt lane
measured 62.3 ps over its preamble (−0.2 ps modulo one UI). Placed from the model, the tt start read 0.436 UI
and the open loop made no errors (see below). The burst through the channel reads 813.2 ps (0.9 ps modulo
one UI), 1.1 ps from the lane's own figure, and the tt start now reads 0.483 UI. At ss_hot the burst reads
817.4 ps and the placed start +0.039 UI.

## Preamble

The bench reckons the pull-in from half a UI in two ways and takes the larger:

- The model lane runs on the lane's own parameter set (its seeded ring table, offsets and spacing) at the
  logic's codes, with the held step and the ring scaled to the pre-check's frequency, on a 1010 at
  +300 ppm. A first run from any phase gives the edge samplers' settled phase. Five runs then start 0.45,
  0.475, 0.5, 0.525 and 0.55 UI from it, and each pull-in ends where the edge samplers stay within 0.1 UI
  of the settled phase. The starts bracket half a UI because the placement is known to a few
  picoseconds, and because exactly at half a UI the noise and the drift choose the direction.
- Four held votes a cycle less the pre-check's error close half a UI at (4 × step − |error|) × T a
  cycle.

The preamble is that pull-in plus 16 UI, rounded up to an even count. In the tt run the five model starts
took 122, 130, 168, 144 and 136 UI and the estimate 174 UI, so the preamble is 192 UI, and the whole lane
runs 24.1 ns instead of 14.1 ns.

## Edge error and pull-in on the transistors

The bench finds every zero crossing of the differential CTLE output and numbers it by its bit boundary,
counting from the first crossing after the idle line, which belongs to boundary 1. Each edge sampler's
instant is its clock pair's differential crossing plus the sampling offset that the pre-check measured.
Each crossing's error is the nearest instant less the crossing, folded into ±0.5 UI, so a positive error
means the edge samplers decide late. The mean over a window is taken on a circle of one UI, because half a
UI off the errors lie at both ends of the fold. The pull-in on the transistors is the first UI of the
preamble after which every error stays within 0.1 UI of the error settled over the last 8 UI, provided
that settled error lies within 0.1 UI of the crossings.

| run | preamble's first 8 UI | preamble's last 8 UI | PRBS period | pull-in |
|---|---|---|---|---|
| tt, half a UI off | −30.2 ps (−0.483 UI), −39.3 to −23.4 ps | +9.8 ps (+0.158 UI) | +3.3 ps (+0.054 UI) | not within 0.1 UI by UI 192 |
| tt, half a UI off, prop_en low | −30.7 ps (−0.491 UI) | +26.2 ps (+0.419 UI) | +26.1 ps (+0.418 UI) | none |
| ss_hot, placed | +2.4 ps (+0.039 UI), −9.1 to +9.5 ps | +1.8 ps (+0.028 UI) | −2.7 ps (−0.043 UI) | 7 UI |

Single crossings spread around the mean at the start, because the first crossings come late and rising and
falling crossings of the 1010 differ by about 5 ps. From half a UI the tt lane stayed within 2 ps of it for
about 50 UI, with up and down votes mixed (up0 on for 16 % of the time, dn1 for 55 %), then closed at
0.157 ps a UI. It was 0.158 UI from the crossings at the preamble's end and 0.054 UI on average over the
PRBS period, with no error. The transistors therefore took about 190 UI, against the bench's 174 UI, and
used up the 16 UI of spare. The model's dwell at half a UI (168 UI from the 0.5 UI start) is shorter than
the transistors', and its held step is larger than theirs.

## Open loop

`make lane-open-loop` runs the same lane bench at tt with the environment variable LANE_PROP_EN=0, which
ties the lane's prop_en input low in the whole-lane deck and changes nothing else. The start, the
preamble and the codes are those of the closed-loop run, since the bench finds them before the long run
and the model's pull-in has a fixed seed. The target fails unless the bench's log holds the error count
and says that prop_en was tied low, and it fails if the lane made no errors.

With prop_en low the lane made 1 error in 139 bits. Its ring ran slightly fast of the data, so the edge
samplers drifted 5.7 ps from −0.491 UI to +0.419 UI over the preamble, and the data samplers decided about
5 ps ahead of the crossings through the PRBS period. The one error is the margin that separates this run
from a pass. Placed from the model's crossing delay, the same run started at 0.436 UI and made 0 errors in
142 bits (commit 1dcfc4f).

For a while the sampler's slave went back to the master's hold skew of 0.142 vdd. With that latch (commit
631e7a5, outside CI) the closed loop made 0 errors in 135 bits, its edge error going from −0.486 UI to
+0.125 UI over a 196 UI preamble (900 s of CPU), and the open loop also made 0 errors in 135 bits, from
−0.493 UI to +0.402 UI (916 s), so `make lane-open-loop` failed on that commit. The open loop's data
samplers end the preamble about 0.1 UI from the crossings, at the edge of a 0.83 UI eye, so whether the
dead loop shows as errors in one PRBS7 period turns on a few picoseconds. The edge error printed at the
preamble's end separates the two runs by 0.28 UI, but no row is held on it. With the slave back at 0.24 vdd (commit 77f5107, outside CI) `make lane-open-loop`
again made 1 error in 139 bits, from −0.491 UI to +0.419 UI (956 s of CPU), the same figures as at commit
24073f6.

## Runs

Each run is `signoff sim signoff/revolvingphase.toml lane --corner CORNER --at wire_scale=1 -j 1` on the
schematics, mismatch seed 1, at commit 24073f6, the open loop through `make lane-open-loop`. CPU time is
the bench's own count of its process and its children, with two lane runs and other benches sharing the
machine.

| run | preamble | errors in bits | eye | model error, height and width | CPU |
|---|---|---|---|---|---|
| tt, half a UI off | 192 UI | 0 in 139 | 218.9 mV, 0.828 UI | 2.34 %, 8.21 % | 1017 s |
| tt, half a UI off, prop_en low | 192 UI | 1 in 139 | 219.3 mV, 0.828 UI | 2.17 %, 8.21 % | 1019 s |
| ss_hot, placed | 32 UI | 0 in 140 | 227.4 mV, 0.844 UI | 0.75 %, 8.06 % | 620 s |

Earlier tt runs from half a UI, placed from the model's crossing delay, also met prbs_typical: with the
switched step the preamble was 166 UI (0 errors in 134 bits, pull-in 131 UI from 0.440 UI, 680 s, commit
f82ff90), and with the held step 238 UI (0 errors in 142 bits, pull-in 135 UI, 855 s, commit 6a5ba8e),
both before the slave hold skew of commit 6d5c0d3, and 190 UI with it (0 errors in 142 bits, pull-in
131 UI from 0.442 UI, 814 s, commit 1dcfc4f). The runs above have the slave at 0.24 vdd (commit 913631a).

## Faults met on the way

- The model lane first never settled from half a UI, because the bench read phase 3 of the seeded ring
  36.5 ps off. The design note "Clock spacing read from single clocks" gives the cause and the fix.
- Placed from the model's pulse response, the tt start fell 3.5 ps short of half a UI, and the open loop
  made no errors. The burst now runs through the channel, as described above.
- A first ss_hot and tt run of commit 1dcfc4f stopped in the search run's first deck with "0 formal but
  1 actual params" on the eight samplers, because spice/sampler.sp passes the latch's new hold_skew while
  the cell netlists under build/netlist/ were older. The netlists were made again (`make netlists`) and
  both points run again.
