# Singular matrix at the ring's first operating point

Setting a ring phase exactly to vdd in the initial condition left a load with no voltage across it, and the
first operating point of the transient stopped on a singular matrix.

The start state places the eight phases on a cosine between vdd - 0.02 V and vdd - 0.30 V, so no phase sits
at vdd.
