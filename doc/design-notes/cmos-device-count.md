# Lane too slow to simulate

The first transistor lane held about 3,160 FinFETs, 2,450 of them in the CMOS aligner, phase detector,
divider and demultiplexers, and ngspice needed about 190 CPU seconds for each nanosecond of lane. The 22 ns
lane run would have taken over an hour at each corner. ngspice's time per step is set by the BSIM-CMG
device evaluations, so the static master-slave flops (24 devices each) and the 32 load muxes of the
demultiplexers were the main cost.

The flops are now 11-device true-single-phase-clock flops, four gated load clocks replace the 32 muxes, and
the output registers are static latches, which brings the CMOS blocks to 738 devices. An 8 ns run of those
blocks alone fell from 1,077 to 186 CPU seconds at tt. The lane deck also uses KLU and a 2.5 ps maximum step.

The hold fixes of the phase detector, divider and demultiplexers added 96 devices: 72 SRAM-Vt inverters
in the phase detector and three four-stage delay cells (cmos_delay) in the divider and demultiplexers. The
CMOS blocks now hold 834 devices, counting an instance of several in parallel once as above. The backend
bench's 4 ns run of these blocks, with ten clock and data converters, takes 39 to 58 CPU seconds.

The wider load windows of the demultiplexers added 14 devices: two inverters that delay c2, a NOR2 in
place of the c2 inverter, and a second inverter behind each of the four gated clocks. The CMOS blocks now
hold 848 devices, counted the same way. The backend bench's 4 ns run of these blocks took 41 to 75 CPU
seconds over the four corners.
