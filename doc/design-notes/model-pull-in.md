# Pull-in from a quarter UI

The proportional path must bring the sampling phase in from wherever the ring starts, while a
frequency error that the pre-check leaves (at most 0.1 %) pushes the phase the other way. The model
lane runs this case with the codes held, so the proportional path works alone. `model/pullin.py` holds
the case, the model bench runs it on the parameter set that it has just measured, and
`tests/test_model_pullin.py` runs it on `tests/cases/model_ss_hot.json`, the set with the smallest step.

## Case

The lane is set to the locking codes at +300 ppm (the band and DAC code nearest the data rate, and trims
that cancel the offsets), with its proportional path on. D0 starts a quarter UI late with the ring 0.1 %
slow, or a quarter UI early with the ring 0.1 % fast, so the ring drifts against the pull-in in both
cases. Each start runs on a 1010, where the detector votes four times a cycle, and on PRBS7, where it
votes about twice.

A reference run with the ring unscaled gives the lock point and the wander. It uses the same seed and
the same length as the pull-in run, and the model draws a fixed count of normals a cycle, so both runs
see the same walk cycle by cycle. The lock point is D0's mean phase over the last 4096 cycles of the
reference, and the wander is its rms there. A reference that crosses half a UI from its own mean in
that window has no lock point, and every start on it reads NOT LOCKED.

Each pull-in run lasts 1024 + 4096 ring cycles. The last 4096 cycles are the hold, and D0's mean phase
over the hold is the held phase. The lane is locked when all of the following are true:

- D0 never comes half a UI from the lock point, so the run holds no cycle slip,
- D0 reaches its held phase within the first 1024 cycles (4096 UI),
- the held phase lies within 0.03 UI plus three times the wander of the lock point, and
- every data decision of the hold (16384 bits) matches the bit on the line.

The pull-in is the time from the start until D0 first reaches its held phase, in UI and in ns. A lane
that does not lock is given 4092 UI. The bench prints the slowest start as pull_in_ui and pull_in_ns,
and the number of starts that did not lock as pull_in_unlocked.

The case catches a dead or reversed path. With the walk of ss_hot's bench, a lane with the proportional
path off has no lock point, and a ring 0.5 % off crosses half a UI 97 to 112 times, on both
patterns and from both starts. A reversed step holds the data samplers on the crossings and makes over
a thousand errors in the hold.

## Loop with the ring's walk

Take θ as D0's phase from its lock point (late positive) and T = 250 ps as the ring cycle. Each cycle

θ(n+1) = θ(n) + εT − T (su U(n−L) − sd D(n−L)) + κ w(n)

where ε is the ring's offset (slow positive), U and D are the up and dn units switched L cycles
earlier, κ is the walk and w a unit normal. On PRBS7 about N = 2.02 transitions vote a cycle, all one
way once θ is past the jitter, so the loop corrects at most N s T a cycle with the step s of the side
that works.

With no offset, θ stays in a two-sided exponential of scale κ² / (2 N s T), whose rms is √2 times the
scale, and the walk over the latency adds κ² L to its square. At ss_hot (κ = 0.886 ps, s = 0.0627 %,
L = 2.95 cycles) that gives about 2.3 ps rms. The model's PRBS7 reference run at ss_hot wanders by
0.041 UI (2.6 ps) against 0.006 UI with the walk off, close to the 2.66 ps of tracked_walk_ps at ss_hot
in the CI run of commit 747eb8c.

An offset against one side leaves that side a drift of v = (N s − ε) T a cycle, and θ gains a one-sided
tail of scale κ² / (2v) there, which also moves the held phase by about that much. At ss_hot on
commit 904da29 the two sides are as follows.

| start | units that pull in | N s | v | tail | held phase from the lock point (model) |
|---|---|---|---|---|---|
| late, ring 0.1 % slow | up, 0.0668 % | 0.135 % | 0.087 ps | 4.5 ps (0.072 UI) | +0.06 to +0.08 UI, no slip |
| early, ring 0.1 % fast | dn, 0.0586 % | 0.118 % | 0.046 ps | 8.5 ps (0.14 UI) | slips |

The eye's edge lies about 28 ps from the lock point (half of the 0.912 UI untracked eye at ss_hot in
that CI run), only 3.3 tails out on the early side. Held at +0.1 % for 100,000 cycles, the ss_hot lane
crossed half a UI 86 times and made 510 errors in 400,000 bits. Held at −0.1 %, it made 1 error and
never crossed (model alone at commit 904da29, seed 7, on the set that the model bench measured at
ss_hot with commit e7dbb40). At ff_cold the dn unit gives 0.0404 %, so N s = 0.082 % lies below the
offset, and the early start there slips even with the walk off.

## Cause of the longer pull-in

The first model bench runs with the walk read the late PRBS7 start at 2124 to 2340 UI and the early one
as not locked. The table applies ss_hot's bench figures one at a time to the committed ss_hot set
(mean of seeds 1 to 10, model alone). The old test is the one of commit e7dbb40, in which D0 had to
enter for good a band of 0.03 UI plus half its span over the last 256 cycles.

| added to the committed set | late, old test | late, D0 reaches its held phase | early, old test |
|---|---|---|---|
| nothing | 477 UI | 611 UI | 737 UI |
| walk, 0.886 ps | 2224 UI, 2 of 10 not locked | 330 UI | 2698 UI, 3 of 10 not locked |
| latency, 2.95 cycles | 479 UI | 611 UI | 741 UI |
| units apart, +0.0668 and −0.0586 % | 475 UI | 608 UI | 1851 UI |

The latency changes nothing, and the late start does not depend on the dn units. The walk brings D0 to
its held phase sooner, because the tail moves that phase towards the start. The old test ended the
pull-in at the last time the wander left its band, which can fall anywhere in the run, so its figure
measured the wander and not the pull-in. Its span limit of 0.25 UI over 256 cycles is crossed by a
locked lane with a tail of 0.072 UI, and its reference took the lock point from another stretch of the
walk. The early start is slower because of the weaker dn unit, and with the walk it fails because the
loop slips.

## Results

Run the tests with `python3 -m pytest -q tests/test_model_pullin.py -s`. On the committed ss_hot set,
which carries no walk, every start locks with no error (commit 904da29, model).

| line | start | ring | pull-in, UI | pull-in, ns |
|---|---|---|---|---|
| 1010 | 0.25 UI late | 0.1 % slow | 160 | 10.0 |
| 1010 | 0.25 UI early | 0.1 % fast | 172 | 10.8 |
| PRBS7 | 0.25 UI late | 0.1 % slow | 612 | 38.2 |
| PRBS7 | 0.25 UI early | 0.1 % fast | 980 | 61.2 |

These figures are longer than the ones read before, because the pull-in now ends where D0 reaches its
held phase, not where it enters a band around it.

The model bench ran the case on its own sets by `signoff sim` on clean clones of commit 904da29 and
of commit 1fd6c4c, which gave the ring its new swing and common-mode targets, on the schematics. Pull-ins
are in UI, and every start that locked made no error in its 16384 bits.

| commit | corner | wire_scale | up, dn a unit | 1010 late | 1010 early | PRBS7 late | PRBS7 early | CPU |
|---|---|---|---|---|---|---|---|---|
| 904da29 | ss_hot | 1 | 0.0668, 0.0586 % | 156 | 212 | 252 | not locked, 7 crossings, 34 errors | 239 s |
| 904da29 | ss_hot | 2 | 0.0593, 0.0616 % | 168 | 212 | 384 | not locked, held 0.152 UI early, band 0.142 UI | 234 s |
| 904da29 | ff_cold | 1 | 0.0788, 0.0404 % | 144 | 680 | 240 | not locked, 16 crossings, 156 errors | 275 s |
| 904da29 | ff_cold | 2 | 0.0797, 0.0429 % | 128 | 472 | 240 | not locked, 16 crossings, 158 errors | 255 s |
| 1fd6c4c | ss_hot | 1 | 0.0588, 0.0526 % | 160 | 312 | 384 | not locked, 13 crossings, 71 errors | 286 s |
| 1fd6c4c | ss_hot | 2 | 0.0545, 0.0649 % | 232 | 136 | not locked, 3 crossings, 24 errors | 740 | 303 s |
| 1fd6c4c | ff_cold | 1 | 0.0837, 0.0397 % | 128 | 688 | 240 | not locked, 15 crossings, 193 errors | 310 s |
| 1fd6c4c | ff_cold | 2 | 0.0826, 0.0381 % | 144 | 472 | 252 | not locked, 14 crossings, 144 errors | 349 s |

Each point printed pull_in_unlocked = 1. The start that fails is always the one that the weaker unit
must pull in, and with doubled wires at ss_hot on commit 1fd6c4c that is the late start (two up votes
reach 0.110 %). The ss_hot point with doubled wires on commit 904da29 crossed no half UI in its run, but
held at +0.1 % for 100,000 cycles its set crossed 36 times (model alone, seed 7), so it fails for the
same reason.

## Stronger units

The start that the weaker unit pulls in does not hold at ss_hot and ff_cold, and no lock test can
change that. The fix lies in the units of the ring replica. The
figures below come from the model alone at commit 904da29 on the sets that the model bench saved. The
first two rows were run on the ss_hot and ff_cold sets at wire_scale 1 of commit e7dbb40 (the same
block figures as commit 904da29), held for 100,000 cycles.

| change | ss_hot | ff_cold |
|---|---|---|
| both steps 1.5 times larger | holds at ±0.1 % | dn 0.061 %, 27 crossings at +0.1 % |
| pre-check within ±0.05 % | no crossing at ±0.05 % | 10 crossings at +0.05 % |
| both units at 0.080 % a vote or more | holds at ±0.1 % | holds at ±0.1 % |

With both units at 0.080 % a vote or more, all four starts lock for seeds 1 to 3 on the eight sets of
both commits, within 732 UI, and no set crosses half a UI or makes an error in 100,000 cycles held at
+0.1 % or −0.1 %. The timing margin also grows, because the walk rather than the latency now sets the
tracked wander. On the sets of commit 1fd6c4c the model's margin rises as follows.

| corner | wire_scale | margin with the measured units | margin with both units at 0.080 % or more |
|---|---|---|---|
| ss_hot | 1 | 0.516 UI | 0.548 UI |
| ss_hot | 2 | 0.432 UI | 0.492 UI |
| ff_cold | 1 | 0.400 UI | 0.540 UI |
| ff_cold | 2 | 0.456 UI | 0.540 UI |

The bench printed 0.516, 0.432, 0.400 and 0.448 UI on its own copies of the same sets.

The proposal is therefore a stronger dn unit at ff_cold (0.040 % against 0.084 % for the up unit) and
stronger units at ss_hot. Note that tt and ss_cold were not run with a walk, and the change must be
measured on the ring replica before the case can pass.

The lane's own integral path is on in LOCK and TRACK and moves the DAC one code (0.036 %) for every 128
net votes, so it removes a 0.1 % error in three codes. The case keeps the codes held, because it checks
the proportional path alone.

Commit 5c991ec made both units stronger, together with the ring's swing reference, and both were taken out again after the CI run of commit 9d3f871 (see the note on the ring's supply pushing, section "Status"), so the weaker units are in the design and the early start still slips. The up resistors go from 1.65M to 1.2M, and the dn resistors to
0.85M with 4-fin switches, because only the 0.29 V between vdd and the load gate lies across a dn unit.
The model bench's block runs then read these steps a unit (make model-cases, sets made at commit f0b3e12,
with the swing cell of that commit):

| corner | up | dn |
|---|---|---|
| tt | 0.1235 % | 0.1177 % |
| ss_hot | 0.0831 % | 0.1010 % |
| ss_cold | 0.1096 % | 0.1783 % |
| ff_cold | 0.1107 % | 0.0798 % |

Every start then locked with no error and no half-UI crossing in the model bench at ss_hot and ff_cold
with both wire scales (signoff sim, clean clone of commit 5c991ec, schematic). The margin with the walk
rose to 0.556 and 0.492 UI at ss_hot and 0.544 UI at ff_cold with both wire scales.

| corner | wire_scale | 1010 late | 1010 early | PRBS7 late | PRBS7 early | CPU of the point |
|---|---|---|---|---|---|---|
| ss_hot | 1 | 128 | 104 | 240 | 324 | 339 s |
| ss_hot | 2 | 152 | 76 | 252 | 136 | 327 s |
| ff_cold | 1 | 84 | 112 | 168 | 684 | 369 s |
| ff_cold | 2 | 92 | 112 | 184 | 472 | 355 s |

tt and ss_cold were not run outside CI.
