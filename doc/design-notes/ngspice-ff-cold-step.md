# Beat run stalled at ff_cold

At a 2 ps maximum time step the sampler's beat run at ff_cold stopped near 4.7 ns with "timestep too
small" at node iref. Loading iref with 10 or 100 fF and Gear integration did not cure it.

The sampler bench runs with a 1 ps maximum step, and it fails on any run that stops short of its stop time.

## Backend bench

The backend bench's 4 GHz run at ff_cold transistors with resistors and capacitors 15 % high (a crossed
corner, run outside CI) stopped at 1.65 ns with "timestep too small" at the clock source node ph2, with a
2.5 ps maximum step. Trapezoidal integration stopped at 1.15 ns and a tighter reltol at the same place.
With a 1 ps maximum step the run reached its stop time. Every backend run now uses 1 ps, which raised a
backend point at ff_cold from about 160 to 274 CPU s (signoff sim, schematic).
