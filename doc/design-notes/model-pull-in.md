# Pull-in from a quarter UI

The proportional path must pull the sampling phase in from wherever the ring starts, while the ring's
frequency error pushes the phase the other way. Of the four corners' parameter sets in `tests/cases/`,
ss_hot's has the smallest step (0.0667 % a vote, against 0.0854 to 0.1036 % at the others). The
transistor lane at ss_hot keeps its placed start, so the model covers the off-phase start there.
`model/pullin.py` runs the case on the model lane, and `tests/test_model_pullin.py` runs it on
`tests/cases/model_ss_hot.json`.

## Case

The lane is set to the locking codes at +300 ppm (the band and DAC code nearest the data rate, and trims
that cancel the offsets), with its proportional path on. D0 starts a quarter UI late with the ring 0.1 %
slow, or a quarter UI early with the ring 0.1 % fast, so the ring drifts against the pull-in in both
cases. Each start runs on a 1010, where the detector votes four times a cycle, and on PRBS7, where it votes
about twice. A run lasts 1024 ring cycles (4096 UI).

The lock point is taken from a run at the same codes with the ring unscaled, as D0's mean phase over its
last 256 cycles. In the off-phase run, the lock band is D0's mean phase over the last 256 cycles, plus and
minus half its span there and 0.03 UI. The lane is locked when all of the following hold:

- D0 enters the lock band for good at least 256 cycles before the end,
- its phase spans less than 0.25 UI over the last 256 cycles, so it does not slip,
- that phase lies within the band of the unscaled run's lock point, and
- every data decision of the last 256 cycles matches the bit on the line.

The pull-in is the number of UI that pass on the line from the start until D0 enters the band for good,
printed in UI and in ns. A lane that does not lock is given the run's length.

## Results

The model of ss_hot's set locks from all four starts with no error over the 1024 data bits that are
checked (`python3 -m pytest -q tests/test_model_pullin.py -s`, model).

| line | start | ring | pull-in, UI | pull-in, ns |
|---|---|---|---|---|
| 1010 | 0.25 UI late | 0.1 % slow | 124 | 7.7 |
| 1010 | 0.25 UI early | 0.1 % fast | 140 | 8.8 |
| PRBS7 | 0.25 UI late | 0.1 % slow | 472 | 29.5 |
| PRBS7 | 0.25 UI early | 0.1 % fast | 744 | 46.5 |

The figures follow from the step. Four votes of 0.0667 % less the 0.1 % offset leave 0.167 %, and a
quarter UI then takes about 150 UI. Two votes leave 0.033 %, about 750 UI. The late PRBS7 start pulls in
faster than that estimate, and the cause of the difference between the two PRBS7 starts was not traced.

The model bench runs the same four starts on the parameter set that it has just measured at its own
corner and prints the slowest as pull_in_ui and pull_in_ns, with pull_in_unlocked for the starts that did
not lock. Every start locked in these runs of the model bench through `signoff sim` (commit ded3aac,
blocks on the schematics):

| corner | wire_scale | proportional step | slowest pull-in, UI | slowest pull-in, ns |
|---|---|---|---|---|
| tt | 1 | 0.0877 % | 300 | 18.7 |
| tt | 2 | 0.0727 % | 464 | 29.0 |
| ss_hot | 1 | 0.0667 % | 744 | 46.5 |
| ss_hot | 2 | 0.0633 % | 1324 | 82.7 |

The bench at ss_hot measures the same step as the committed parameter set, so its pull-in equals the
test's.
