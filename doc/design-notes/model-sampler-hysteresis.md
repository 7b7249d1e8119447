# Sampler threshold depends on the direction of the input

The model bench takes each sampler's offset from a slow input ramp. The first version ramped the input up
only, from −24 to +24 mV in 4 mV steps a cycle, and at tt it put the nominal sampler's threshold at
+6 mV, far from the zero that a symmetric latch should give. A ramp that went up and came back down in
the same run, at the same 4 mV a cycle, turned the sampler to one between +4 and +8 mV on the way up and
back to zero between 0 and −4 mV on the way down. The sampler's threshold therefore moves by about 8 mV
towards the last decision. The model bench's run at ss_hot (model bench, block runs only, schematic)
gave 4 mV between the two directions.

The cause was not traced. A latch whose tracking phase does not fully clear the previous decision would
behave this way, and on a random pattern the effect then acts as an offset that follows the previous
bit, a form of intersymbol interference inside the sampler. A run of the master's outputs through one
tracking phase after a long run of each decision would show it.

The bench now ramps the sampler at trim code 0 up and back down and takes the mean of the two turning
points as the threshold. The trim step comes from a second sampler at code 16 on a wider ramp up, compared
with the first sampler's rising turn, so the hysteresis cancels in the difference.

The model now carries the hysteresis. The distance between the two turns goes into the parameter set as
`hysteresis`, and each sampler's threshold moves by half of it towards that sampler's own previous
decision, in the lane model and in the tracked eye (design note "Timing margin from the transistors").
Note that the ramp turns after a long run of one decision, while on data the previous decision is only
one ring cycle old, so the model may carry more hysteresis than the sampler shows on PRBS.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
