# Ring frequency drifted with the samplers' clock bias

Each latch couples its clock through 20 fF onto a bias fed through 100 kohm from a 120k/400k divider. That
network settled with a time constant of about 5 ns, and as it settled the load on the ring moved and its
frequency rose by 0.9 % over 15 ns. Against the 0.2 % that the lane's pre-check allows, the ring table then
depended on how long each run had been going.

The bias feed is now 20 kohm from a 24k/80k divider, a time constant of 0.4 ns with the coupling capacitor,
which settles well inside the lane's preamble. The ring bench still warms the ring for 12 ns before it
measures.
