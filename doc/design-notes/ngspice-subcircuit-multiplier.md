# ngspice ignores m on subcircuits of these devices

A two-inverter clock driver after the c2 converter, written as `cmos_inv m=3` and `cmos_inv m=10`, left c2 as weak as before. A single inverter into 20 fF at ss_hot then gave the same delay, 124.2 ps, with `m=10` as without it (a two-inverter ngspice deck on the ss_hot corner header and the leaf netlists, schematic, outside CI). ngspice passes an instance multiplier down to the devices of a subcircuit, and the BSIM-CMG model compiled for OSDI takes none, so the multiplier is dropped without a warning.

Every multiplier on a subcircuit instance had therefore been a single gate in every run: the demultiplexers' NOR2 of c2 and their load-window inverters (written two and four wide), the divider's clk1g driver (written three wide), and the backend bench's latch-clock inverters (written two wide). Those netlists now carry no multiplier, so they read as they were simulated, and the figures recorded for them stand.

Parallel gates are written as separate instances. The clock driver in the CMOS clock level is three inverters into ten, each its own instance, and with 20 fF on its output at ss_hot it now swings rail to rail about 15 ps after the converter (the same kind of deck, schematic, outside CI). The paper floorplan stops on any multiplier on a subcircuit instance.
