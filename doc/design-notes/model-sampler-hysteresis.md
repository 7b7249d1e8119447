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
with the first sampler's rising turn, so the hysteresis cancels in the difference. The model carries one
threshold per sampler and no memory of the previous decision. The bench prints the hysteresis in its
log and keeps it in the parameter set's notes, so you can see how large the part is that the model leaves
out.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
