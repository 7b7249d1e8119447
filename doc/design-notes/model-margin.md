# Timing margin from the transistors

The timing margin row was once built from nominal blocks with one proportional step, a latency of 2.5
cycles from the plan, no hysteresis, an ideal supply and no oscillator noise. The model bench now
measures each of these on the transistors at its corner, and the model carries them into the tracked
eye.

## What the model carries

| part | how the model applies it | how the model bench measures it |
|---|---|---|
| up and dn units apart | the ring runs at (1 + su U − sd D), with U and D the counts of up and dn units that reach it | one ring run at the band and code nearest 4 GHz: rest, four up units, rest, four dn units, rest, each hold against the rests on either side |
| proportional latency | U and D reach the ring L cycles after the cycle that cast them | a run of converters, aligner and phase detector on held sampler outputs, plus the same ring run's delay from the units' gates |
| hysteresis | a sampler's threshold moves by half the hysteresis towards its own previous decision | the offset ramps, up and back down |
| ring walk | every cycle's period takes a Gaussian step of κ | `measure_ring_walk` of the ring's noise bench at the code nearest 4 GHz |
| supply pushing | the ring's frequency moves by pushing(f) times the supply's step or ripple | a run at vdd + 10 mV for DC, and the ring run's response to a 10 mV supply step for 10 and 100 MHz |

The replica has a switch of its own on every up and dn line of the phase detector. The up unit sinks
current from the load gate through 1.65 MΩ, and the dn unit sources it from vdd through the same
resistor, so the two currents depend on the load gate's distance from each rail and differ. A cycle
that switches on one up and one dn unit (the detector's two votes of a transition that the edge
sampler splits) therefore still moves the ring by su − sd, which a model on the net vote would miss.
The parameter set keeps `prop_step` as the mean of the two steps, so sets without them still read.

## Latency

The latency is the time from the sampling edge of the first changed cycle (D0's clock crossing) to the
ring's equivalent step, in 4 GHz cycles. It is measured in two parts, because one run of the ring with
the back end cost 96 CPU seconds at tt.

1. Converters, aligner and phase detector run at 4 GHz from a sine clock, as in the back-end bench. The
   eight sampler outputs are CML sources that switch the sampler's measured clock-to-output after their
   phases, and they hold a pattern that gives no units, then one that gives four up units. Each phase
   detector output drives a replica switch. The weighted sum su U(t) − sd D(t) of the outputs is read
   as a step, and its equivalent time (the start plus the integral of the part still to come) is taken
   after D0's edge.
2. The ring run switches the units' gates by PWL sources. Straight lines through the ring's crossings
   before and after each change meet at the equivalent step time, which is taken after the gates'
   mid-point.

The detector counts the fourth pair with the previous cycle's D3 and E3, so the first changed cycle
switches three of the four units. The model casts the same partial vote, so its own lag (0.25 cycles
here) is taken off.

Only the change from rest to four up units is used. The dn units kick the ring as they switch on (at tt
the first period after four dn units turn on reads −0.59 %, the settled hold −0.29 %), and after an up
hold is released the ring drifts by about 0.1 % a nanosecond for over a nanosecond, so a line fitted
before a later change does not hold still. The model therefore takes the up units' latency for both.

## Pushing

The ring's answer to a supply step has a fast part, in which the stages follow vdd within a period,
and a slow part, in which the bias loops settle over several nanoseconds. The DC value comes from a run
at the stepped supply. The 10 and 100 MHz values are the transfer of the step response over 2 ns,
continued beyond the record as an exponential towards the DC value at the time constant that its last
value and slope give. Note that this continuation sets most of the 100 MHz figure. The magnitude is given
with the DC sign, because the model applies it in phase with the ripple.

## Failures met

- The first operating-point run held the ring and the back end in one deck. It cost 96 CPU seconds at
  tt, because the back end's CMOS edges hold the whole deck to short time steps. The back end now runs
  alone for 18 cycles and the ring alone, and the two delays are added.
- In that run the last vote change's window reached into the supply step, and its step time came out
  134 ps before its own cause. The windows now end at the next change.
- The change from rest to four dn units, taken after an up hold, placed the ring's step 365 ps before
  the gates switched, because of the drift and the kick described above. Only the change from the
  first rest to four up units is now used.
- With holds of one 0.9 ns segment, four dn units read −0.0439 % a unit at tt against −0.0727 % over a
  longer hold, because the ring was still settling. Each hold now lasts two segments and is compared
  with the rests on either side.
- The bench ran from the shared working tree while the ring's files were being changed there, and the
  ring's netlist and its SPICE level disagreed ("Too many parameters for subcircuit type
  ring_replica"). The runs of this note come from a copy of a committed tree.
