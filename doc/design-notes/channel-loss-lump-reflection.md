# Channel loss branches resonated near 20 GHz

Placing the loss branches every 25 ps of line made their small reflections add in phase near 20 GHz, where
the loss curve rose by 4 dB. The spacing of the lumps is a periodic structure whose first reflection peak
lies at 1/(2 x spacing).

The branches were moved to every 12.5 ps, which puts that peak near 40 GHz, far above the 8 GHz Nyquist
frequency and the 20 GHz span of the loss plot.
