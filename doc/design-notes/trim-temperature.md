# Trim step grew with temperature

Trim runs once, at start-up, and the codes stay frozen while the lane warms or cools. The first trim DAC
took its unit from two vb_latch fins in series, a current that barely moves with temperature, and its
input-referred step rose 1.78 times from -40 to 125 C at the ss process (servo ramps on one sampler,
schematic, run outside CI). A 30 mV offset trimmed cold would have left 23 mV hot.

## Where the slope comes from

A trim current I cancels an input V where I equals the data pair's transconductance times V at the
moment the latch decides. With a fixed differential current in place of the DAC, the input-referred step
rose 1.58 times at ss, 1.55 at tt and 1.52 at ff from -40 to 125 C. The data pair's own gm at its bias
point falls only 1.32 to 1.34 times over that range. The rest comes from the decision: the latch decides
while its track current is already falling, later in that fall when hot, so a trim current that stays on
weighs more against the shrinking gm.

## Attempts

Each attempt was measured with the trim bench's servo method, the step from code -16 to 15 at -40 and
125 C, on the schematics and outside CI.

1. A replica of the data pair, 48 slvt fins a side at 0.6 uA a fin on vb_latch with its gates 25 mV apart,
   sets the unit in proportion to its current difference, that is to gm. The step ratio fell to 1.11 to
   1.13. At ff and 125 C, codes beyond about 55 overturned a held decision: the trim current on the high
   output of a holding master pulled it under the low one.
2. Two other ways to take the replica's difference, a nulling amplifier and stacked long devices, lost 10
   to 20 % of its temperature slope to the amplifier's offset and to headroom, and were dropped.
3. The trim lines reach the outputs through a clock pair of their own, AC coupled and biased like the
   latch's, so the trim current rises and falls with the master's track current. The ratio went to 0.84:
   the replica's slope now over-corrected. It also needed 14 to 20 fF of coupling on each clock phase.
4. The clock pair is driven straight from the clock phases, rvt on the track side and lvt on the hold side
   for a skew like the latch's hold bias, 32 fins each so that both phases see the same load. An eighth of
   the replica's smaller current is kept in the unit, which sets the unit's own slope to 1.28 from -40 to
   125 C.

5. The replica's unit, a small difference of two mirrored currents, spread by a third of its mean
   between seeds (design note "Trim step differs tenfold between samplers"). The unit is now the
   voltage of two stacked slvt diodes of 96 fins at about 15 uA, ref_source, across 118k. That
   voltage falls with temperature like the latch's gm at its decision. Its slope is set by the
   diodes' current density: 32-fin diodes at the same current left the unit 9 % higher at 125 C,
   against -40 C, than 96-fin diodes (DAC alone at ss, DC, outside CI). The clock pair's flavours
   matter as much: with the track side slvt and the hold side lvt the step ratio was 1.28 at ss, and
   with lvt against slvt, as now, 1.11, both on the first version of this reference (trim bench,
   outside CI).

## Result

The trim bench gives, at each process, the step at -40 and 125 C, the reach at codes -64 and 63 and the
ratio of the steps (trim bench, schematic, through signoff sim; ss from the ss_cold run, ff from the
ff_cold run, each of which runs both temperatures):

| process | step at -40 C | step at 125 C | reach at -40 C | reach at 125 C | step ratio |
|---|---|---|---|---|---|
| ss, 0.665 V | 1.342 mV | 1.339 mV | 87.8 mV | 79.6 mV | 0.998 |
| tt, 0.70 V | 1.302 mV | 1.372 mV | 85.2 mV | 80.0 mV | 1.054 |
| ff, 0.735 V | 1.285 mV | 1.375 mV | 83.4 mV | 81.5 mV | 1.070 |

With the hold gate 0.2 vdd above the track gate, as the latch now has, the same bench gives a step of
1.521 and 1.493 mV at ss, 1.457 and 1.518 mV at tt and 1.450 and 1.535 mV at ff, at -40 and 125 C, ratios
of 0.981, 1.042 and 1.059, and a reach of 89 to 103 mV. Its last servo stage now runs 48 cycles, so that
the servo crosses the latch's wider band both ways (trim bench, schematic, through signoff sim).

A 30 mV offset trimmed at -40 C leaves at most 2.1 mV at 125 C, besides the step's own half. Since the
trim acts only while the master tracks, every code from -64 to 63 gives a threshold.

The unit's mismatch scales the step of one sampler by 2 to 3 % at one sigma. That scale is the same at
both temperatures, so it moves the step and the reach, not the ratio.
