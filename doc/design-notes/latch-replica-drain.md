# Latch replica copied the wrong tail drain

The first replica loop for the latch family held its tail drain at 0.18 V at ss_cold, while the latch's own
tail drain sits at 0.12 V there. The replica tail therefore carried less current per fin than the latch
tail at the same gate voltage, and the latches swung more than 0.30 V. The replica's stack device went
from 20 fins to 9.

When the latch tail went to 40 fins (see the note on the latch's swing at ss_hot), the latch tail's mean
drain over a clock cycle rose to 0.16 to 0.23 V, 30 mV above the 9-fin replica's, and the latch carried
6 % more than five times the replica. The stack is now 14 fins. Over a cycle the latch tail's mean drain
lies within 8 mV of the replica's at tt, ss_cold and ff_cold, and the latch's mean current within 2 % of
five times the replica's. At ss_hot the copy of the track path's leakage raises the latch tail on purpose
(see the note on the latch's swing at ss_hot), and its mean drain sits 19 mV below the replica's. These
figures come from the sampler bench's deck at the four corners, run outside CI on the schematics.

## Replica in hold

A drain copied over a whole cycle is still the wrong drain for the held swing. In hold, the latch's tail
drain sits up to 50 mV above its mean at -40 C, because the hold gate is high, so cold latches carried
up to 4 % more than five times the replica. The single stack device is therefore gone. The replica
load now drives a copy of one side of the cross pair over a copy of the hold switch, both gated at vdd,
as the note on the latch's swing at ss_hot describes.
