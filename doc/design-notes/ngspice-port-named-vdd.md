# Lane supply lost inside ngspice

The first lane run drew no supply current, and every block inside the lane sat unpowered. ngspice's
numparam rewrites a node whose name equals a .param, here vdd from the corner header, into the expression
{vdd} on a subcircuit or instance line of more than 100 ports. rx_lane has 109, so its blocks were tied to
a new floating node named {vdd}. Small subcircuits are not affected, which is why every block bench worked.

The lane's supply ports are named vdd_lane and vss_lane, and the lane bench names its supply node supply.
A small deck of 101 ports reproduces the fault and one of 100 does not.
