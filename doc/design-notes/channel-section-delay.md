# Channel ladder lagged at 16 GHz

With 6.25 ps LC sections the channel ladder lost 1.4 dB more than the distributed line it stands for at
16 GHz and lagged it by 80 degrees. The section delay of a lumped ladder sets where its dispersion begins,
and 6.25 ps is only a tenth of a UI.

The sections were halved to 3.125 ps (UI/20). To keep the number of unknowns down, the skin-effect and
dielectric-loss branches sit in every fourth section only. The ladder now agrees with the distributed line
within 0.4 dB and 20 degrees at 16 GHz (Python comparison of the fitted line, not an ngspice run).
