# Ring DAC and its width

The DAC is a resistor network from node s to ground. Its amplifier holds s at the bias cell's ring tap,
0.25 V times res_scale, and the pass device carries the network's current into the replica load, so the
current is 50 uA times a ratio of resistors at every corner and temperature. A floor resistor gives
273 uA at code 0, so the ring runs at every code. The seven low bits switch binary resistors of 1 to 64
LSB, where one LSB is 0.05 % of the code-0 current. The three top bits switch seven equal unary
resistors of 128 LSB through series and parallel switches (unit 5, for example, conducts when bit 9 and
either bit 8 or bit 7 are set), so the thermometer decoding costs 17 switches and no logic gates. Every
switch is sized to about 1 % of its resistor.

| port | function |
|---|---|
| dac[9:0] | code, static CMOS levels |
| ref | ring tap of the bias cell |
| sink | current into the replica load |

A carry swaps resistors, which carry no mismatch, and switches, whose on-resistance is 1 % of their
resistor, so a step holds its size under mismatch. The nominal steps run from 0.010 % of frequency (code
511 to 512) to 0.069 % (895 to 896), where the switch networks of the seven cells and the binary bits
differ in on-resistance, and the 16-seed run leaves the largest step at 0.069 % at three sigma (see the
note on mismatch).

## Width

The DAC must span one band step plus twice the drift d plus twice the band search's count error within
every band. A band window of 32 reference cycles counts about 256 clk1g cycles, so one count is 0.4 %,
and twice that is 0.8 %. The ring bench prints the band step, d and the span at each corner:

| corner | band step | d | span needed | span of the smallest band | LSB |
|---|---|---|---|---|---|
| tt | 3.84 % | 8.30 % | 21.2 % | 34.5 % | 0.042 % |
| ss_hot | 4.13 % | 11.75 % | 28.4 % | 35.7 % | 0.045 % |
| ss_cold | 4.49 % | 11.75 % | 28.8 % | 40.8 % | 0.053 % |
| ff_cold | 3.40 % | 9.46 % | 23.1 % | 29.2 % | 0.034 % |

The figures are from the ring bench through signoff sim at each corner, on the schematics. The
largest step between two bands is the band step, and the LSB is the largest step of any band from code
0 to mid scale or across the whole DAC, as a share of the lower frequency.

With an LSB of at most 0.06 % of the code-0 current, N bits reach 1 + (2^N - 1) x 0.06 % of the code-0
current. Frequency follows the current to the power 0.87, so N = 9 gives a span of at most about 23 % of
a band's mean, short of the 28 % that the slow corners need, and N = 10 at an LSB of 0.05 % gives the 34
to 39 % above. N is 10, the value of DAC_BITS in the logic's package.

## Drift

d is the largest change of frequency, as a share of the lower, among the corner's own point and four
runs at -40 and 125 C and 0.665 and 0.735 V, at band 4 and code 0 with the corner's process. Most of it
is supply: the swing target is 3/7 of vdd while the current is set by the reference, so frequency falls
as vdd rises, about 9 % over the supply range. That choice keeps the corners close together, because the
low supply of the slow corners makes up for their slow devices. Temperature moves the frequency by 1 to
4 %. The first ring drifted about 11 % with temperature alone, because its incomplete swing grew with
temperature; the present stage switches its full swing, set by the replica, and its input pair is lvt,
since an slvt pair turned the temperature drift to +4 % (exploratory deck, tt, schematic).
