# Demultiplexer phase bits late at ss_hot

The first demultiplexer of the slimmed CMOS blocks took clk1g directly on the falling edge of c2. At ss_hot
clk1g arrives 108 ps after c2 rises, because the divider's TSPC output drives the clk1g buffer chain, which
left 17 ps of setup against the 20 ps rule.

clk1g is now retimed on the rising edge of c2 by one TSPC flop and then taken on the falling edge, which
leaves 109.5 ps of setup at ss_hot.

Since the load windows were widened (see the design note on the demultiplexer load windows at the top
clock), the phase flops take the retimed clk1g on the rising edge of c2b, two inverter delays after c2
falls. The phase counter's flops keep 106.4 ps of setup and 74.8 ps of hold at ss_hot, and 116.1 ps and
37.0 ps at ff_cold (backend bench, 4 GHz, schematic).
