# Demultiplexer phase bits late at ss_hot

The first demultiplexer of the slimmed CMOS blocks took clk1g directly on the falling edge of c2. At ss_hot
clk1g arrives 108 ps after c2 rises, because the divider's TSPC output drives the clk1g buffer chain, which
left 17 ps of setup against the 20 ps rule.

clk1g is now retimed on the rising edge of c2 by one TSPC flop and then taken on the falling edge, which
leaves 109.5 ps of setup at ss_hot.
