# CML-to-CMOS converter too slow at ss_hot

The first converter, built from nmos_lvt and pmos_lvt, took 33 to 37 ps at ss_hot, over its 25 ps budget.

The converter is now all slvt with a larger tail current and takes 24.7 ps at ss_hot, 0.10 to 0.18 mA.
