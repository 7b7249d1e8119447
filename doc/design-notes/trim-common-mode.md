# Trim DAC loaded the master at every code

The first trim DAC steered each of its 127 units to outp or to outn, so that outp less outn was (2c + 1)
units at code c. At every code it also drew 63.5 units from each of the master's loads, about 95 uA a side
at ss_hot against a 350 uA tail. That lowered the master's output by 80 mV in common mode, squeezed its
cross pair into triode in hold, and cost the master 25 mV of held swing against the slave at ss_hot
(sampler bench deck, schematic, run outside CI).

The DAC now steers by sign and magnitude. Two lines collect the cells: the set line takes each cell whose
bit is 1, the clear line each cell whose bit is 0, and a one-unit half cell joins the set line for a
positive code and the clear line for a negative one. A positive code sends the set line to outp and the
clear line to vdd, and a negative code the reverse. The difference stays (2c + 1) units for every code c,
as the logic expects:

| code c | outp | outn |
|---|---|---|
| 0 to 63 | 2c + 1 units | none |
| -64 to -1 | none | -(2c + 1) units |

At code 0 the master's outputs therefore carry one unit, and a trimmed master carries only the units that
cancel its offset. The cell currents flow at every code, to an output or to vdd, so no node of the DAC
floats and the unit diode sees the same load at every code.
