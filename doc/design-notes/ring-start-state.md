# Singular matrix at the ring's first operating point

Setting a ring phase exactly to vdd in the initial condition left a load with no voltage across it, and the
first operating point of the transient stopped on a singular matrix.

The start state places the eight phases on a cosine of 0.13 V around 11/14 of vdd, the common mode that
the ring's own loop holds, so no phase sits at vdd and the common-mode amplifier starts near balance. The
bias loops start from the operating point, so no warm-up run is needed.
