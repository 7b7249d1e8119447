# Beat run stalled at ff_cold

At a 2 ps maximum time step the sampler's beat run at ff_cold stopped near 4.7 ns with "timestep too
small" at node iref. Loading iref with 10 or 100 fF and Gear integration did not cure it.

The sampler bench runs with a 1 ps maximum step, and it fails on any run that stops short of its stop time.
