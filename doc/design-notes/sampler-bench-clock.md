# Sampler bench clocked through a clock buffer

In the lane each sampler takes its clock from a clock_buffer with 480 ohm loads, driven by a ring stage,
while the sampler bench drove the clock pins from a 50 ohm sine. The buffer's output impedance is about
ten times the sine's, so the latches' kickback onto the clock and the edge under load were both
optimistic in the bench. The bench now builds the clock as the lane does.

## Clock path in the bench

| part | in the bench | as in the lane |
|---|---|---|
| ring stage output | open-circuit sine of 0.289 vdd a side with a third harmonic of 0.068 vdd, common mode 11/14 vdd, behind 2.7 kohm and 12 fF a side | ring_stage, 106 uA a stage into its replica-set load |
| ring to buffer wire | 1 fF times wire_scale and cap_scale, from the ring level | the same |
| buffer | clock_buffer on vb_latch, on a supply of its own | one of the four in the clock path |
| buffer to sampler wire | 5 fF times wire_scale and cap_scale, from the clock path level | the same |
| buffer's other loads | the sampler on the opposite phase (master, slave and trim DAC, on the same data) and two cml2cmos converters | the same |

A ring stage steers a clipped sine of current into its load, so the source is its open-circuit voltage.
The resistance is the stage's large-signal load, 3/7 vdd over a stage's 106 uA (ring at tt and ss_hot,
band 4, code 512, with its lane load, outside CI). A four-stage ring at 4 GHz puts 45 degrees in each
stage, so the node's pole with the buffer's gate on it lies near fCK, and the open-circuit amplitude is
√2 times the node's. The third harmonic gives the node the ring's own shape.

The clock path delays the clock by 34 to 41 ps, the most with doubled wire loads. Before its records
the bench runs a short deck with quiet data, finds the delay from four rising crossings of ckp - ckn,
and starts the ring source that much earlier in every later deck, so the crossings stay on the bench's
clock edges. The run fails if the four crossings spread by more than 1.5 ps.

## Check against the ring

The node and the buffered clock of the bench's quiet run, against the ring's phase ph0 and the buffer's
clock ck0 in a 4 ns run of the ring with its lane load (band 4, code 512, outside CI, schematic):

| figure | tt, bench | tt, ring at 3.855 GHz | ss_hot, bench | ss_hot, ring at 3.771 GHz |
|---|---|---|---|---|
| phase common mode below vdd | 149.6 mV | 148.2 mV | 142.1 mV | 150.4 mV |
| phase, fundamental of the pair | 286.9 mV | 287.8 mV | 272.1 mV | 268.2 mV |
| phase, third harmonic of the pair | 30.1 mV | 31.5 mV | 28.7 mV | 24.0 mV |
| clock common mode below vdd | 117.4 mV | 114.5 mV | 126.1 mV | 126.8 mV |
| clock, fundamental of the pair | 248.4 mV | 246.3 mV | 224.6 mV | 221.4 mV |
| clock, 20-80 % rise of the pair | 34.0 ps | 37.4 ps | 41.3 ps | 47.3 ps |

The ring ran below 4 GHz at that code, which accounts for most of the slower rise. The sine that the
bench used before had 220 mV of fundamental and a 20-80 % rise of 51 ps from 50 ohm.

## Shift against the sine

The sampler bench through signoff sim with the buffered clock and the latch as before (commit 321a375 at
ss_hot and ss_cold, c8ba1ef elsewhere, the same circuit), on the schematics, against the CI run of
2d7a616 with the sine:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold transistors, 125 C, 0.665 V |
|---|---|---|---|---|---|
| setup plus hold, sine | | 1 ps | 0 ps | | |
| setup plus hold, buffer | 0 ps | 1 ps | 0 ps | 0 ps | 1 ps |
| setup plus hold with doubled wires, sine | | 2 ps | 0 ps | | |
| setup plus hold with doubled wires, buffer | | 1 ps | 0 ps | | |
| phase margin, sine | 358.6 deg | 358.6 deg | 360 deg | 360 deg | |
| phase margin, buffer | 360 deg | 358.56 deg | 360 deg | 360 deg | 358.56 deg |
| ambiguity width, sine | 5.5 mV | 7.5 mV | 3.5 mV | 8.5 mV | |
| ambiguity width, buffer | 3.5 mV | 7.5 mV | 3.5 mV | 1.5 mV | 5.5 mV |
| held master swing, sine | 295.3 mV | 283.3 mV | 281.8 mV | 308.1 mV | 271.4 mV |
| held master swing, buffer | 298.6 mV | 287.9 mV | 284.5 mV | 310.7 mV | 277.4 mV |
| clock to q, buffer | 26.1 ps | 28.0 ps | 31.0 ps | 21.3 ps | 18.0 ps |
| clock to q with doubled wires, buffer | | 39.4 ps | 41.9 ps | | |
| CPU of the point, buffer | 159 s | 158 s | 157 s | 183 s | 212 s |

The aperture moves by at most one step of the beat (0.5 ps a cycle), because the latch decides 20 to
30 ps before the crossing, where the buffered clock and the sine differ little. The held swing rises by
3 to 6 mV, which leaves the crossing of fast transistors at 125 C and 0.665 V 7.4 mV inside its row. The
ambiguity width, read on offset ramps of 0.5 mV a cycle, moves by up to 7 mV either way. On ss_hot
transistors with resistors and capacitors 15 % low the bench read setup plus hold 3 ps, a swing of
252.9 mV and 2 decisions lost in its race sweeps (see the note on the latch race).

The buffer and the opposite sampler cost about half as much ngspice time again, 157 to 212 s a point
against 97 to 118 s in the CI run of 2d7a616, and within the 250 s that the CI budget gives a sampler
point.
