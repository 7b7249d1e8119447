# Divider and demultiplexers at the ring's fastest code

During band search the ring runs at every band's mid code, and its fastest code reaches 5.49 GHz at
ff_cold in the ring bench (schematic, the last sign-off run). Mismatch can add up to 3 % at 3σ, and the
logic's clk_1g domain is timed with 5 % on top of that. The divider and demultiplexers were simulated only
to 5 GHz, so clk1g words at the fastest code were not shown.

The backend bench now runs the aligner, phase detector, divider and demultiplexers at a 6.0 GHz clock at
every corner, after the 4 GHz timing run. It checks that every clk1g period spans exactly four c2
periods and that every demultiplexed bit equals the aligned bit that the demultiplexers took in, in the
documented order. If 6.0 GHz fails, it steps down by 0.2 GHz, at most five times, and prints the
highest clock that works as top_clock_ghz, while top_clock_errors keeps the count at 6.0 GHz.

| corner | top_clock_ghz | top_clock_errors |
|---|---|---|
| tt | 6.00 | 0 |
| ss_hot | 6.00 | 0 |
| ss_cold | 6.00 | 0 |
| ff_cold | 6.00 | 0 |

A clock of 6.0 GHz covers a fastest code of up to 6.0 / (1.03 × 1.05) = 5.55 GHz. The fastest code of
5.49 GHz at ff_cold, raised by 3 % and then 5 %, is 5.94 GHz, 1 % under 6.0 GHz. If the resized ring's
max_freq_ghz at any corner goes past 5.55 GHz, this bench must run at that figure times 1.0815 instead.

## The ring's own fastest code

The resized ring reaches 5.56 GHz at its fastest code at ss_cold, and 6.07 GHz at the crossing of slow
transistors at −40 °C with resistors and capacitors 15 % low (ring bench, schematic, run outside CI for
the crossed corners). A fixed 6.0 GHz no longer covers that, and 6.6 GHz fails at ss_hot (8 bits wrong),
where the ring's fastest code is only 5.03 GHz. The bench therefore measures the fastest code of its own
corner's ring (band 0, top DAC code, every up unit, on the ring and its clock buffers with their load) and
runs the back end at that frequency plus 3 % for mismatch, or at 6.0 GHz if that is higher. The 5 % of
the logic's timing applies to the logic's own clocks and is left to its flow.

At the crossing above the ring ran at 6.065 GHz and the back end worked at 6.247 GHz with no bit wrong
(backend bench, schematic).

## Fast passives on slow, hot transistors

With resistors and capacitors 15 % low on ss_hot transistors the ring's fastest code is 5.991 GHz, faster
than at any locked corner, so the back end must run at 6.171 GHz. From about 5.3 GHz up the
demultiplexers lost every output that had to fall, because c2 is high too briefly there for their load
windows to open the latches fully. The 6.6 GHz failure at the locked ss_hot corner above had the same
cause. The windows are now widened and buffered. The back end works at 6.171 GHz on that crossing with no
bit wrong (backend bench, schematic), and the top-clock deck run alone works up to 7.2 GHz there and at
ss_hot. The design note on the demultiplexer load windows at the top clock gives the cause and every run.
The crossing is kept as the row backend_top_clock_fast_passives.
