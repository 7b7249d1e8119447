# Latch replica copied the wrong tail drain

The first replica loop for the latch family held its tail drain at 0.18 V at ss_cold, while the latch's own
tail drain sits at 0.12 V there. The replica tail therefore carried less current per fin than the latch
tail at the same gate voltage, and the latches swung more than 0.30 V.

The replica's stack device went from 20 fins to 9, which puts its drain within 5 mV of the latch tail at
every corner.

At ss_hot the loop still runs out of gate drive: nmos_lvt at 0.15 V of drain needs more than vdd on its
gate to carry 17 uA a fin, so vb_latch sits at the rail and the replica holds 0.27 V against 0.285 V.
