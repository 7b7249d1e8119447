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

## Result

The trim bench gives, at each process, the step at -40 and 125 C, the reach at codes -64 and 63 and the
ratio of the steps (trim bench, schematic, run outside CI because the bench has no configuration entry
yet; ss_hot and ss_cold give the same runs):

| process | step at -40 C | step at 125 C | reach at -40 C | reach at 125 C | step ratio |
|---|---|---|---|---|---|
| ss, 0.665 V | 1.398 mV | 1.411 mV | 86.0 mV | 77.5 mV | 1.010 |
| tt, 0.70 V | 1.551 mV | 1.642 mV | 99.3 mV | 92.1 mV | 1.059 |
| ff, 0.735 V | 1.693 mV | 1.806 mV | 113.2 mV | 106.8 mV | 1.067 |

A 30 mV offset trimmed at -40 C leaves at most 2 mV at 125 C, besides the step's own half. Since the
trim no longer acts in hold, every code from -64 to 63 now gives a threshold.

The replica pair's mismatch (about 4 mV at one sigma against its 25 mV input) scales the step of one
sampler by about 16 % at one sigma. That scale is the same at both temperatures, so it moves the step and
the reach, not the ratio.
