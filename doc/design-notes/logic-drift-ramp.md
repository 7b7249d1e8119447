# Drift that the integral path can follow

The first drift case ramped the ring down by 0.5 % a µs at fixed codes, which on the synthetic parameter
set used at the time (0.0117 % a code) was 43 codes a µs. The integral path fell behind, the loop
slipped, and the DAC walked 230 codes the wrong way with 184,000 PRBS errors.

The integral path moves one code for every 256 net votes, so following R codes a µs takes R × 256 net
votes a µs, or R × 256 / 4000 votes in each 4 GHz cycle. The proportional path makes those votes only
while it holds a frequency error of that many votes times its step (0.1 % a vote). At 25.6 codes a µs
(0.3 % a µs on that set) that is 1.6 votes a cycle, and the loop held a static error of 0.17 % and made
no errors in 6 µs. The case therefore ramps at 20 codes a µs, whatever the slope of the parameter set, which is 0.16 % a µs on the typical set and far
faster than a lane warms. A faster integral path (128 votes a code) would follow twice as fast, at the
cost of a smaller ratio between the proportional and the integral step.

## 128 votes a code

The parameter sets were regenerated after the ring got its 10-bit DAC with a span of about 40 % of a
band, so a code is now 0.042 % at tt (tests/cases/model_tt.json, from the model bench's block runs), and
20 codes a µs is 0.85 % a µs. With 256 votes a code the drift case then made 27 PRBS errors while the DAC
followed (logic bench, tt, RTL in Icarus around the model). With 128 votes a code it followed from code
479 to 1023 and set the flag with no errors in 372,704 bits, and every other case of the logic bench still
passed (32 cases, 49 CPU s). The integral path now moves one code for every 128 net votes.
