# Linear front end reads the eye high

The first model took the front end as linear, from one `.ac` of transmitter, channel and front end. Its
noiseless eye over the lane's PRBS7 period came out 13 to 20 % taller than the transistor lane's eye of
the first sign-off run, which the README gives, and 4 to 9 % wider:

| corner | model, linear | transistor lane |
|---|---|---|
| tt | 237.2 mV, 0.896 UI | 210 mV, 0.84 UI |
| ss_hot | 259.6 mV, 0.912 UI | 216 mV, 0.85 UI |
| ss_cold | 316.1 mV, 0.896 UI | 280 mV, 0.86 UI |
| ff_cold | 179.8 mV, 0.896 UI | 153 mV, 0.82 UI |

The model figures come from the first parameter sets of the model bench (block runs only, schematic).
At ss_hot the height error sat at the 20 % that the agreement rows allow.

A transient of transmitter, channel, front end and its eight samplers on a snapshot of the ring, run
outside CI at tt, gave 222.9 mV and 0.856 UI, so about half of the height error lies in the front end
itself. A DC sweep of the transmitter's open differential showed why: a full bit of 0.8 V reaches 0.877
of stage 1's linear output and 0.826 of the whole front end's. The CML stages limit long runs, which
set the inner eye through the intersymbol interference that follows them.

The model now splits the front end at stage 1's output into a chain of stage 1's linear response, its
DC curve, stage 2's linear response and its DC curve. With it the noiseless eye at tt is 224.0 mV and
0.892 UI, within 0.5 % of the transistor front end's height. Run on the same first parameter sets, the
chain gave 223.7 mV at ss_hot, 286.9 mV at ss_cold and 177.9 mV at ff_cold. The rest of the lane's
difference comes from the samplers' clocked loads and kickback, which the model does not carry, and it
is largest at ff_cold.

Every figure in this note comes from ngspice on the schematics, since no layout exists yet.
