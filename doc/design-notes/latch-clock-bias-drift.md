# Ring frequency drifted with the samplers' clock bias

Each latch couples its clock through 20 fF onto a gate bias fed through 100 kohm from a 120k/400k divider.
The clock's swing, rectified by the switch gates, moves the mean of that bias, and the network settled with
a time constant of about 5 ns. As it settled, the load on the ring moved and its frequency rose by 0.9 % over
15 ns (ring bench) and by 1.7 % over the first 7 ns of the lane. Against the 0.2 % that the lane's pre-check
allows, any frequency measured in the first few nanoseconds was wrong.

The feed is now 20 kohm from a 6k/20k divider. The lower source impedance cuts the rectified shift of the
bias from 13 mV to 4 mV, and the ring is within 0.03 % of its final frequency after 3.5 ns (tt, band 5,
code 160, a 10 ns run of the ring with its lane load). A 10 kohm feed settled faster still but lightened the
phase load so much that the ring ran 13 % fast and its bands no longer covered 3.6 GHz, so it was not kept.
The lane's pre-check measures from 3.5 ns to 5 ns.
