# Demultiplexer load windows at the top clock

The demultiplexers write each bank of static latches in a window cut from c2 by a NOR3 of the inverted c2
and the two phase bits. At ss_hot with resistors and capacitors 15 % low the ring's fastest code is
5.991 GHz, so the backend bench runs the back end at 6.171 GHz. There 8 of 64 compared bits were wrong,
the same 8 at 5.8, 5.6 and 5.4 GHz. At 5.2 GHz only 32 bits could be compared, and 5.0 GHz worked (backend
bench, ss_hot, res_scale = cap_scale = 0.85, schematic, 409 CPU s). The aligner, the phase detector and
the divider made no error at any of these clocks. At the locked ss_hot corner 6.0 GHz worked and 6.6 GHz
gave the same 8 wrong bits.

## Cause

The 8 wrong bits are exactly the outputs that had to fall in the last word of the run. Every output that
had to rise did so, and the earlier word needed no fall. The words of the 5.4 and 6.171 GHz runs, read
against the aligned word, show the same split.

At that crossing the clock converter's c2 is a triangle that peaks at 0.55 V and stays above half the
supply for 52 ps of the 162 ps period. The inverted c2 is therefore low for only 49 ps, and the NOR3 with
its three series p-FinFETs, loaded by 32 latches, lifts load0 to no more than 0.52 V before the window
closes again (load0b falls only to 0.13 V). An n-FinFET passes a low well at that gate voltage, so every
latch written to 1 switched. To write a 0 the latch's storage node must rise through the half-open pass
gate against the keeper, and it reached 0.18 V, while the staging latch that drove it sagged from 0.665 to
0.56 V. At 5.0 GHz c2 is high for 69 ps, long enough for the same write.

## Fix

c2b is now the NOR2 of c2 and a copy of c2 delayed by two inverters, so it stays low about 18 ps past the
fall of c2 at that crossing. The phase flops still change on the rising edge of c2b, which comes later by
the same amount, so the phase bits still change only while every window is shut. Each NOR3 drives two
inverters in series, and these drive the latches' gates with full-swing edges. The netlist first gave these
inverters and the NOR2 a multiplier of two or four, which ngspice ignores on these devices (see the note on
the subcircuit multiplier), so every figure in this note comes from single-width gates, and the netlist now
says so.

At 6.171 GHz on the crossing the narrowest load window is now 73 ps wide at half the supply, against 42 ps
before, and load0 peaks at 0.61 V or more. c2b stays high for 90 ps, which leaves the phase flops their
time. The figures below come from the backend bench's own top-clock deck (its deck function, the
converter delays that its characterisation found, and the cell netlist and corner header of its run),
run alone at each clock, on the schematic.

| corner | clock | demux | narrowest load window | c2b high | bits wrong | CPU |
|---|---|---|---|---|---|---|
| ss_hot, passives 0.85 | 6.171 GHz | before | 41.7 ps | 107.6 ps | 8 of 64 | 39 s |
| ss_hot, passives 0.85 | 6.171 GHz | after | 72.6 ps | 90.0 ps | 0 of 64 | 34 s |
| ss_hot, passives 0.85 | 6.8 GHz | after | 64.3 ps | 82.9 ps | 0 of 64 | 27 s |
| ss_hot, passives 0.85 | 7.2 GHz | after | 58.7 ps | 79.1 ps | 0 of 64 | 34 s |
| ss_hot, passives 0.85 | 7.6 GHz | after | 52.6 ps | 75.8 ps | 8 of 64 | 35 s |
| ss_hot | 6.6 GHz | before | 50.6 ps | 88.5 ps | 8 of 64 | 30 s |
| ss_hot | 6.6 GHz | after | 79.8 ps | 71.9 ps | 0 of 64 | 46 s |
| ss_hot | 7.2 GHz | after | 73.2 ps | 65.3 ps | 0 of 64 | 31 s |

The back end now works 17 % above the clock that the crossing asks for, and fails at 7.6 GHz on the same 8
falling outputs.

## Attempts

| attempt | change | result (top-clock deck, ss_hot, passives 0.85, schematic) |
|---|---|---|
| 1 | c2b as the NOR2 of c2 and c2 through the four-stage SRAM-Vt delay cell | 0 of 64 wrong at 6.171 GHz, but the cell delays c2 by 58 ps here, so c2b is high for only 50 ps; 27 wrong at 6.8 GHz, where c2b shrinks to runts |
| 2 | attempt 1 with the load windows buffered by two inverters | 11 wrong at 6.8 GHz |
| 3 | buffered load windows alone, c2b from an inverter | 8 wrong at 6.171 GHz, because the buffered window is still a runt |
| 4 | SRAM-Vt keeper in the latch, windows as before | 8 wrong at 6.171 GHz, 27 at 6.8 GHz |
| 5 | c2b as the NOR2 of c2 and c2 through two inverters | 0 wrong at 6.171 GHz, 8 at 6.8 GHz |
| 6 | attempt 5 with the buffered load windows | 0 wrong at 6.171, 6.8 and 7.2 GHz, kept |

## Figures

From the backend bench (schematic), each point with its CPU time, which includes the characterisation,
the 4 GHz run, the ring's fastest code and every top-clock run. The crossing of ss_cold with fast
passives is given as well, because its ring runs fastest of all.

| corner | retime setup | retime hold | phase detector hold | word errors | ring's fastest code | top clock | top clock errors | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 48.6 ps | 41.3 ps | 41.3 ps | 0 | 5.333 GHz | 6.000 GHz | 0 | 135 s |
| ss_hot | 53.4 ps | 32.6 ps | 60.2 ps | 0 | 5.316 GHz | 6.000 GHz | 0 | 127 s |
| ss_cold | 42.6 ps | 48.4 ps | 55.8 ps | 0 | 5.906 GHz | 6.084 GHz | 0 | 145 s |
| ff_cold | 46.9 ps | 28.4 ps | 28.4 ps | 0 | 5.145 GHz | 6.000 GHz | 0 | 163 s |
| ss_hot, passives 0.85 | 58.5 ps | 28.3 ps | 50.9 ps | 0 | 5.991 GHz | 6.171 GHz | 0 | 133 s |
| ss_cold, passives 0.85 | 47.6 ps | 48.2 ps | 49.0 ps | 0 | 6.389 GHz | 6.581 GHz | 0 | 171 s |

The demultiplexers' banks close later than before, by the two delaying inverters and the added buffer.
At 4 GHz on ss_hot with fast passives their hold slack fell from 140 to 144 ps to 91 to 118 ps. It is 79
to 104 ps at ss_hot and 95 to 113 ps at ff_cold, so the worst hold of the back end is still at the
aligner and the phase detector.
