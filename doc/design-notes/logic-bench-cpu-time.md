# Logic bench CPU time

The first closed-loop acquisition cost 7.2 CPU seconds for 22 µs of simulated time, about 330 µs for
each clk_1g cycle, against a budget of about 120 CPU seconds for the whole bench of over thirty cases.
A plain Icarus testbench that clocked `rx_logic` with random words for 20 µs took 4.7 s on its own, so
the logic's own simulation was the largest part, ahead of the model (about 110 µs a cycle) and the
cocotb calls.

The cause was per-bit loops that Icarus runs statement by statement on every clk_word edge: the trim
search split every word into 64 single bits and added them one at a time, the integral path and the
PRBS checker added 32 bits each in loops, and the eye scan and the trim multiplexer looped over their
samplers. The loops were replaced by vector operations (masks of every fourth bit and `$countones`),
and the trim search and the eye scan now work only while they run. The same 20 µs then took 0.39 s,
twelve times less. Yosys maps `$countones` to an adder tree, so the netlist is no deeper for it.

The model then took two thirds of the time that was left. During the band and DAC searches the
proportional path is off and the logic reads only the frequency of clk_1g, so the testbench now takes
the period from the model's ring frequency during those two states and feeds random words. The model
still sets the frequency from its band table and its line pattern, and it decides every bit of the
trim, lock, tracking and scan. The harness also plays eight clk_1g cycles for each cocotb call instead
of four. An acquisition case now costs 1.5 to 2.4 CPU seconds, and the 32 cases of the logic bench took
54 CPU seconds in one run on the typical parameter set.
