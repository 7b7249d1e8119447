# Ring did not oscillate

The first ring stage had triode PMOS loads and a plain input pair. Its gain at the balanced point was about
1.2, below the square root of two that a four-stage differential ring needs, so the ring settled to its
balanced point.

A cross-coupled pair with two thirds of the input tail was added to each stage. The replica then had to copy
both tails, because with only the input tail copied the swing grew with current and the frequency stopped
rising with the DAC code.

## The present stage

The stage has no cross pair any more. Its 48-fin lvt input pair runs near 1 uA a fin, in weak inversion,
where gm/Id is about 30 per volt, so with 3/7 vdd of swing at full current the gain at balance is above
three. The cross pair's own tail mismatch moved the frequency by 2.5 % at one sigma (see the note on
mismatch), and without it the stage ran more than twice as fast for the same current, which the fixed
capacitors now spend on a smaller shift from wiring.
