# Sampler missed toggles at ss_hot

With a 28-fin cross pair the latch held only 142 mV in hold mode at ss_hot, because the off side of the
cross pair still conducts at 125 C, and the sampler missed toggles in the beat run.

The cross pair went to 56 fins, which holds 223 mV at ss_hot. That is still short of the 0.30 V design
swing, and the sampler bench prints the swing at every corner.
