# Slowest ring band above 3.6 GHz at ff_cold

After the latch clock bias was made stiffer, the samplers load the ring phases less, and every band moved
up by about 4 %. At ff_cold the slowest band now starts at 3.73 GHz, above the 3.6 GHz that the bands must
reach, and the ring swing fell from about 290 mV to 210 to 245 mV because the 20 kohm bias feed takes a
real part of the phase current.

The band capacitors must grow by about 5 % to bring the slowest band back under 3.6 GHz at ff_cold. With
doubled wire loads the opposite holds: the fastest band reaches only 3.70 GHz at ss_cold, so the ring needs
more range in both directions. Neither is done yet, and both rows stand in the pending list.
