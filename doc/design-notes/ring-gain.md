# Ring did not oscillate

The first ring stage had triode PMOS loads and a plain input pair. Its gain at the balanced point was about
1.2, below the square root of two that a four-stage differential ring needs, so the ring settled to its
balanced point.

A cross-coupled pair with two thirds of the input tail was added to each stage. The replica then had to copy
both tails, because with only the input tail copied the swing grew with current and the frequency stopped
rising with the DAC code.
