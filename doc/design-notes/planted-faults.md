# Planted faults

Each planted fault is a slip that could reach a schematic or the RTL, kept as a patch in `tests/faults/`.
Sign-off applies the patch to a copy of the project, runs its build command there, and reruns the row
that it aims at, at every corner where the row is held. The row must then fail with a figure printed by
a bench that ran to its end, while it passes on the clean design. A crash does not count as a catch.

| patch | build | row that must fail | held at |
|---|---|---|---|
| `tests/faults/trim_swapped_outputs.patch` | `python3 tools/netlist.py trim_dac` | offset_trimmed | tt, ss_hot, ss_cold, ff_cold |
| `tests/faults/logic_farther_band.patch` | none, the bench compiles the RTL | logic_bench | tt |
| `tests/faults/flow_word_clock_divide.patch` | none, the bench runs the flow | flow_period_word | tt |
| `tests/faults/ring_prop_swapped.patch` | `python3 tools/netlist.py ring_replica` | timing_margin | tt, ss_hot, ss_cold, ff_cold |

A CTLE degeneration capacitor off by a factor of ten was tried first as the second circuit slip. It is
not planted, because no such slip fails timing_margin (see the last section).

To check a patch outside sign-off, make a copy of the repository at its committed HEAD (for example with
`git worktree add --detach`), apply the patch there with `patch -p1`, run the build command, and run the
bench with `signoff sim` at each corner of the row, with an `--out` folder of your own.

## Trim DAC with swapped outputs

The two clock devices that carry the trim DAC's set and clear lines into the master have their drain
labels exchanged, so the set line reaches outn and the clear line outp. Such a swap is easy to make on a
differential cell, where both devices are drawn alike and only the labels tell them apart, and the
netlist stays legal. Every code then moves the sampler's threshold the other way from the one that the
trim search expects. The search runs each of the 16 seeds to an end code (+63 or −64), and the offset
grows instead of shrinking.

The figures are from the offset bench on the schematics, in copies made from commit 3b0519a. The
residual search spans 50 mV at the stage input, and every trimmed figure below is a lower bound, since
the bench reports an edge beyond the search. The clean figures are from the CI run of commit 51454db.

| corner | offset before trim | offset after trim, clean | offset after trim, planted | CPU of the rerun |
|---|---|---|---|---|
| tt | 11.14 mV | 2.36 mV | at least 30.03 mV | 464 s |
| ss_hot | 11.36 mV | 2.79 mV | at least 29.08 mV | 370 s |
| ss_cold | 10.86 mV | 2.23 mV | at least 31.68 mV | 364 s |
| ff_cold | 11.39 mV | 4.79 mV | at least 30.85 mV | 575 s |

The row offset_temperature fails in the same runs (31.07, 31.68, 31.68 and 30.83 mV), but the fault
is aimed at offset_trimmed alone. Each rerun is over the CI budget's 200 s a point, as the clean offset
bench already is (374 to 597 s in the CI run of 51454db). The four reruns took 1773 CPU seconds against
800 s.

At ff_cold the offset bench without a retry stopped in its first search deck at −40 °C. The transient's
operating point fails in gmin and source stepping, although a plain `op` of the same deck converges in
source stepping. From that operating point as a `.nodeset` the transient starts, but it then stops at
9.9 ns (during the code −64 search) with a time step of 5e-24 s. In the CI run of commit 433fd77 the
stop at ff_cold voided the row's rerun, and sign-off did not count the fault as caught although the
other three corners missed. The offset bench now retries a search deck once after either failure, from
the `op` node voltages and at a 2 ps maximum step. With the retry (commit 1ce358e, offset bench at
ff_cold in a copy with the patch, schematic) only the first deck needed it, and the row missed with at
least 30.85 mV in 351 CPU s. A clean run does not take the retry, since its decks run through without it
(no retry in the offset points of the CI run of commit 433fd77).

## Band search keeping the farther band

The band search measures the two bands that bracket the target and must keep the one whose count lies
nearer to it. The planted slip writes the comparison with its operands swapped
(`near_distance >= distance` in place of `distance >= near_distance`), so the search keeps the farther
band. It compiles, and 27 of the logic bench's 32 cases still pass, because the DAC's span covers more
than a band step and the lane locks in the farther band too.

The logic bench names the cases that fail. With the target 0.8 of a band step from band 3's middle,
every corner's ring table locked in band 3 instead of band 4 (cases nearer_band_tt, nearer_band_ss_hot,
nearer_band_ss_cold and nearer_band_ff_cold). The DAC boundary cases place the target half a code above
band 3's mid code. With the slip they lock in band 4 at code 643, within their error limit, so they
pass, but the carry case that follows starts at code 646 and never crosses from 511 to 512
(dac_carry). The bench reported 5 failures in 32 cases and no unknown bit after reset, against 0
failures in the CI run of commit 51454db.

| copy made from | failures | cases | CPU of the rerun | wall time |
|---|---|---|---|---|
| 3b0519a | 5 | 32 | 55.2 s | 56 s |
| c1ddc06 | 5 | 32 | 46.7 s | 48 s |

(logic bench, RTL around the model, no corners.) The rerun keeps within the 120 s that the CI budget
gives it.

## Ring proportional units with up and dn exchanged

The ring replica holds four up units, each a 1.65 MΩ resistor from the load gate bias through a switch to
ground, and four dn units, each a resistor from vdd through a switch into the load gate bias. The planted
slip exchanges the gate labels of the eight switches, so each up switch is driven by its dn line and each
dn switch by its up line. The netlist stays legal and every unit keeps its size, as a slip on a
differential control pair does. A net up vote of the Alexander detector then slows the ring, and the
proportional path's feedback turns positive.

The model bench takes the proportional step with its sign from its own ring run (four up lines high
against four dn lines high at band 4), so the model carries the slip. With the slip the step is negative
at every corner, and the model's loop can no longer hold the data samplers in the eye. It either holds
them on the data crossings, where the reversed detector balances, or slips through every phase (ss_hot
and ss_cold with doubled wire loads in the runs below, 62 ps of dither). Every acquisition case of the
logic ends in FAIL on its lock time-out at 36.9 to 37.1 µs, because lock needs 256 error-free PRBS
words, which samplers on the crossings never give.

The figures are from the model bench through `signoff sim` on the schematics, in copies made from commit
21b7224 with the model's code of commit ded3aac, the fault's entry and the patch applied, then the build
command. The clean figures are from the same code without the patch.

| corner | wire_scale | step, clean | step, planted | margin, clean | margin, planted | acquisition, planted | CPU of the rerun |
|---|---|---|---|---|---|---|---|
| tt | 1 | +0.0877 % | −0.0611 % | 0.7282 UI | −0.016 UI | 60 µs (time-out) | 130 s |
| tt | 2 | +0.0727 % | −0.0786 % | 0.7638 UI | 0 UI | 60 µs (time-out) | 122 s |
| ss_hot | 1 | +0.0667 % | −0.0357 % | 0.7478 UI | −0.016 UI | 60 µs (time-out) | 133 s |
| ss_hot | 2 | +0.0633 % | −0.0525 % | 0.7238 UI | −0.032 UI | 60 µs (time-out) | 125 s |
| ss_cold | 1 | | −0.0996 % | 0.7558 UI | 0 UI | 60 µs (time-out) | 142 s |
| ss_cold | 2 | | −0.1122 % | 0.7482 UI | 0 UI | 60 µs (time-out) | 130 s |
| ff_cold | 1 | | −0.0516 % | 0.7482 UI | 0 UI | 60 µs (time-out) | 154 s |
| ff_cold | 2 | | −0.0482 % | 0.7558 UI | 0 UI | 60 µs (time-out) | 139 s |

The clean margins at ss_cold and ff_cold are those of the CI run of commit 2d7a616, since no clean run was
made there. A later copy of commit 2c42332 with the patch gave −0.016 UI at ss_hot with both wire scales
(148 and 156 CPU s), its wired point holding the samplers on the crossings (2.34 ps of dither) instead of
slipping. A planted margin of 0 UI is an eye of no width at a corner whose aperture read 0 ps. The
clean runs at tt and ss_hot gave the same margins as that CI run. Their acquisition read 21.20 µs at
wire_scale 1 against 20.91 µs in the CI run, because the logic's training changed between the two commits
(a clean run at ss_hot from commit e038d39 still gave 20.91 µs). The rerun of the four corners that
sign-off makes costs about 560 CPU seconds. A planted point takes 25 to 30 s more than the clean points
of tt and ss_hot, because every acquisition case runs to its lock time-out.

The magnitude of the planted step is not the clean one. The bench measures the two settings one after the
other, each after 0.1 ns of settling. With the slip at ss_hot, the setting with the up lines high ran
0.28 % slow against the middle band, and the one with the dn lines high, measured next, only 0.01 % fast.
In the clean run the up lines high ran 0.21 % fast, and the dn lines high, measured next, 0.33 % slow. The
up units' effect measured right after the dn units' therefore reads smaller, and the step depends on the
order of the two settings. The sign, which the fault relies on, does not.

Two problems had to be mended before the slip could fail its row.

- The model bench stopped with an error when an acquisition case failed, so the rerun gave no figure and
  voided the fault. An acquisition case whose training ends in FAIL, or has not ended when the case stops
  waiting, now counts at the case's wait (60 µs), and the bench goes on to print every figure.
- The tracked eye took the longest open run of offsets within a UI of the sampling phase, wherever it
  lay. With the slip at ss_hot the data samplers sat on the crossings, and the bench still printed a
  margin of 0.7638 UI, from an open run 0.10 to 0.89 UI after the sampling phase (copy of commit e038d39
  with the acquisition change only). The same eye code on the planted parameter sets of tt and ff_cold
  gave 0.748 and 0.768 UI. The width is now that of the open run that holds the sampling phase, which
  leaves the clean margins unchanged (0.7522 UI on the saved clean set of ss_hot with either code).

## CTLE degeneration capacitor off by ten

Each CTLE stage holds a fixed source capacitor on each half (Cfixed_p and Cfixed_n, 150 fF in stage 1
and 250 fF in stage 2) beside the switched peak capacitors. The slip that was tried is a value typed with
one zero too many or too few on both halves of one stage. The lane's peaking code switches in the larger
peak capacitor of each stage (110 fF and 184 fF), and every slip leaves it in place.

Each variant ran the model bench with wire_scale 1, in a copy made from commit 3b0519a. The clean row
comes from the same copy without the slip.

| stage and value | corner | boost at 8 GHz over DC | untracked eye width | tracked eye width | margin | CPU |
|---|---|---|---|---|---|---|
| clean | tt | 12.99 dB | 0.896 UI | 0.744 UI | 0.728 UI | 156 s |
| stage 1, 1500 fF | tt | 18.34 dB | 0.712 UI | 0.568 UI | 0.552 UI | 133 s |
| stage 1, 15 fF | tt | 10.00 dB | 0.868 UI | 0.732 UI | 0.716 UI | 197 s |
| stage 2, 2500 fF | tt | 17.22 dB | 0.772 UI | 0.604 UI | 0.588 UI | 187 s |
| stage 2, 25 fF | tt | 9.99 dB | 0.880 UI | 0.744 UI | 0.728 UI | 214 s |
| stage 1, 1500 fF | ss_hot | 16.09 dB | 0.736 UI | 0.604 UI | 0.588 UI | 149 s |
| stage 1, 1500 fF | ss_cold | 19.21 dB | 0.664 UI | 0.536 UI | 0.536 UI | 150 s |
| stage 1, 1500 fF | ff_cold | 19.22 dB | 0.760 UI | 0.596 UI | 0.596 UI | 162 s |

A capacitor ten times too large moves the stage's zero from near 2.4 GHz to near 0.4 GHz (half the
degeneration resistor against the fixed and switched capacitors of one side). The front end then lifts
everything above that, over-equalizes the 14 dB channel, and the margin falls by 0.14 to 0.18 UI at tt.
The larger of the two, stage 1 at 1500 fF, was also run at the other three corners, where it takes 0.15
to 0.22 UI from the clean margins of the CI run of commit 51454db (0.748, 0.756 and 0.748 UI). A
capacitor ten times too small leaves mostly the switched peak capacitor at the source. The boost falls
by about 3 dB and the eye grows wider, because the clean front end already equalizes more than the
channel needs for width.

The smallest margin, 0.536 UI at ss_cold, is still more than five times the 0.10 UI of timing_margin,
so no factor of ten on one stage's fixed capacitor fails the row. The slip is not planted, and the ring's
proportional units with up and dn exchanged take its place.

## The exchanged units and the measured latency

Once the model bench measured the proportional latency on the transistors, the fault ring_prop_swapped
stopped being caught. In the CI run of commit 747eb8c the faulted model bench stopped at ss_cold with "a
proportional latency of 0.24 cycles leaves no time to vote", so timing_margin gave no value there instead
of missing. With the units exchanged the ring steps against them, and the straight lines fitted through
its crossings put the step 530 ps before the units' gates switched (257 to 323 ps before at the other
corners). The bench now logs that the ring's own delay is not read where a unit moves the ring the wrong
way, and takes the back end's part of the latency alone. With that change the faulted bench ran to its
end at ss_cold with both wire scales and missed timing_margin with 0 UI, every acquisition case ending
in FAIL (model bench, clean clone of commit 747eb8c with the fault's patch and the change, schematic, 279
and 280 CPU s). On a clean clone of commit 5a14017 with the fault's patch it also missed timing_margin at tt, ss_hot
and ff_cold with both wire scales (0, −0.016 and 0 UI), and ran to its end at each. The healthy ring never
takes that branch.
