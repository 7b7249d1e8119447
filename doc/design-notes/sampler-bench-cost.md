# Sampler bench over its CPU budget

A sampler point cost 400 to 460 CPU seconds in the first sign-off, and 256 s at ss_hot in a run of the
bench before this change, against the 200 s that the CI budget gives it. The two beat records of 128
cycles took 145 s of that, the two offset ramps 72 s and the two race sweeps 38 s.

The point now costs 147 to 229 s (sampler bench, signoff sim, schematic, all eight points of the four
corners with and without doubled wire loads; the figure moves by about 20 % with the machine's load).
Three changes made up the difference:

| change | cycles simulated | effect |
|---|---|---|
| beat records of 64 cycles, placed by two coarse runs of 18 cycles | 272 to 184 | window still inside its guard |
| offset ramps from 38 to 58 mV, a quiet span of 6 cycles, settling from 8 cycles to 5 in every run | 198 to 168 | same ambiguity |
| largest time step 1.5 ps instead of 1 ps | | about 30 % less time a cycle |

The largest time step was held at 1 ps because the old ff_cold beat run stalled at 2 ps. With the present
cells, 2 ps at all four corners and 1.5 ps at tt and ff_cold gave the same windows, swing and ambiguity as
1 ps, with clock to q within 0.1 ps, and no run stalled (sampler bench, schematic, run outside CI). The
bench uses 1.5 ps to keep a margin from that stall.
