# Trim step differs tenfold between samplers

The first gm-tracking trim DAC took its unit from the difference of two currents of a replica of the
latch's input pair (design note "Trim step grew with temperature"). That difference is small beside the
two currents it comes from, and each reached the unit through mirrors of 3 to 8 fins, so the mismatch of
the replica and of its mirrors set the unit of each sampler. On the offset bench's sixteen seeds the
step, taken from code 0 to code -16 or 15 and referred to the sampler input, spread as follows (offset
bench, schematic, through signoff sim):

| corner | smallest step | mean step | largest step | smallest reach at -64 or 63 |
|---|---|---|---|---|
| tt, 25 C | 0.25 mV | 1.47 mV | 2.27 mV | 11 mV |
| ss_hot, 125 C | 0.28 mV | 1.27 mV | 1.87 mV | 16 mV |
| ss_cold, -40 C | 0.15 mV | 1.28 mV | 1.93 mV | under 5 mV |
| ff_cold, -40 C | 0.26 mV | 1.62 mV | 2.56 mV | 12 mV |

The spread was about a third of the mean at one sigma, and seed 3 had the smallest step and reach at
every corner. A 3-fin PMOS copy at that current density moves its current by about a quarter for one
sigma of threshold, and the unit kept only the difference of two such copies.

## Fix

The unit is now a voltage across a resistor, copied into each cell by a source follower. Two stacked
diodes of 96 fins set ref_source near 0.2 V, a 20-fin diode at the cells' own current density sits
above them, and every cell is a follower from that node, gate_ref, onto a resistor of 118k over its
units. A cell's current is then ref_source over its resistor, less the difference between the
thresholds of the 20-fin diode and of the cell's device. Resistors carry no mismatch in these benches,
and no mirror or difference of currents stands in the path, so the threshold spread of the sense diodes
(1.4 mV), of the diode (4.5 mV) and of the cells, each against 0.2 V, sets the unit. Over the thirty-one
units of the step code that is about 2 to 3 % at one sigma.

## Attempts

1. A follower loop in place of the diode: the sense pair pulled gate_ref down until ref_source sat at
   its gate-source voltage, and a 16-fin follower with its own resistor copied it. Its unit spread by
   2.0 % at one sigma on 32 seeded DACs (DC, ss_cold at -40 C, outside CI), and the trim bench gave a
   step ratio of 0.97 to 1.07 from -40 to 125 C. With sixteen slices the offset bench's operating point
   failed at ss_cold in gmin stepping, source stepping and the transient operating point, where the old
   DAC converged in 8 s, so the loop was dropped for the diode stack, which has no loop.
2. The cells first took their gates through 1-fin switches and a 100 fF reservoir on gate_ref. After a
   code change from 0 to 63 the output reached only 50 to 87 % of its final current in 200 ps, because
   the gates of 64 units charged through one fin and pulled gate_ref down by 6 %. The switches now grow
   with the cell (8 fins for bit 5) and gate_ref holds 400 fF, which gives 97 to 98 % in 100 to 200 ps
   (DAC alone, ss_cold at -40 C and ff_cold at 125 C, outside CI). Codes stay fixed in use.
3. The switch inverters of the first version gave way to a second switch pair driven by the first
   gate, which left 55 devices against 61 in the replica DAC.

## Result

With the hold gate 0.14 vdd above the track gate, the offset bench's sixteen seeds gave (offset bench,
schematic, through signoff sim):

| corner | smallest step | mean step | largest step | sigma over mean | smallest reach at -64 or 63 |
|---|---|---|---|---|---|
| tt, 25 C | 1.29 mV | 1.35 mV | 1.43 mV | 3.1 % | 83.2 mV |
| ss_hot, 125 C | 1.21 mV | 1.29 mV | 1.36 mV | 3.3 % | 72.8 mV |
| ss_cold, -40 C | 1.23 mV | 1.31 mV | 1.41 mV | 4.4 % | 81.4 mV |
| ff_cold, -40 C | 1.21 mV | 1.28 mV | 1.34 mV | 2.8 % | 81.9 mV |

With the hold gate 0.2 vdd above the track gate, as the latch now has, the same bench gives:

| corner | smallest step | mean step | largest step | sigma over mean | smallest reach at -64 or 63 |
|---|---|---|---|---|---|
| tt, 25 C | 1.46 mV | 1.51 mV | 1.63 mV | 3.4 % | 102.0 mV |
| ss_hot, 125 C | 1.41 mV | 1.50 mV | 1.57 mV | 2.7 % | 85.0 mV |
| ss_cold, -40 C | 1.45 mV | 1.48 mV | 1.55 mV | 2.4 % | 98.4 mV |
| ff_cold, -40 C | 1.37 mV | 1.42 mV | 1.47 mV | 2.1 % | 105.3 mV |

The spread includes the resolution of the two searches that give each step, about 0.5 mV over sixteen
codes. At three sigma the step moves by 6 to 13 %, and every seed reaches at least 72 mV at codes -64 and
63. The reach is the largest input that still followed the end code, so it is short of the true threshold
by up to one probe of the end code search, about 5 mV after the stage. The trimmed and frozen-code
offsets, which the latch's band now sets, are given in the design note "Sampler threshold follows its last
decision".
