# Clock buffers

Four CML buffers sit between the ring and the samplers, one for each phase pair (k, k+4). Each takes its
two phases on a 32-fin lvt pair and drives the clock pairs of the two samplers on those phases (four latch
clock pairs) and two clock converters. The ring drives nothing else, and every phase sees one input gate,
so the eight phases stay 45 degrees apart. The tail is 50 lvt fins on the latch bias, about 10 uA a fin
over res_scale, and the loads are 480 ohm, so I times R follows the latch family's own swing across the
resistor spread.

| port | function |
|---|---|
| inp, inn | ring phases k and k+4 |
| outp, outn | clocks ck_k and ck_k+4 to the samplers and converters |
| bias | vb_latch from the bias cell |
| vdd, vss | supply |

The pair runs at about 5 uA a fin, in strong inversion, with a small-signal gain near one, so the ring's
near-sine phases stay near-sine at the samplers, as the sampler bench's clock assumes. The ring to buffer
net runs beside the ring and carries 1 fF times wire_scale; the route from the buffer to the samplers is
the global clock net and carries the architecture's 5 fF a phase.

## Figures at the corners

From the ring bench's data-activity run (ring, buffers, front end and the latches of eight samplers, band
4, code 512), on the schematics, the worst of the DC and 1010 segments:

| corner | common mode below vdd | amplitude a side | 20-80 % rise of the pair | current a buffer |
|---|---|---|---|---|
| tt | 123.5 mV | 116 mV | 40.7 ps | 0.515 mA |
| ss_hot | 120.9 mV | 104 mV | 48.8 ps | 0.438 mA |
| ss_cold | 116.1 mV | 110 mV | 38.5 ps | 0.421 mA |
| ff_cold | 126.8 mV | 121 mV | 35.3 ps | 0.622 mA |

The first sizing, 16 input fins, 25 tail fins and 500 ohm, gave only 61 mV a side with the common mode
63 mV below vdd at tt, because the latch bias runs 10 uA a fin rather than 20. A wider pair gave 140 mV a
side with the common mode 157 mV down at 600 ohm, and 480 ohm brought both to the sampler bench's clock.

## Isolation

The samplers' clock load moves with their data: while the data switches, the clock pair's common source
follows the data pair. Behind the buffers that load reaches the ring only through the input pair's
drain overlap. The ring bench compares the ring's frequency with the front end driven by a 16 Gb/s 1010
from a 50 ohm source with 20 ps edges against the same run on DC data before and after it, and the shift
stays at or under 0.016 % at every corner, against 0.6 to 1.0 % when the ring drove the samplers straight.
