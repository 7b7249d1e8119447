# Logic paths at the ring's top frequency

The logic must close timing with clk_1g at the ring's fastest code divided by four, raised by the ring's
3σ mismatch spread and by 5 %. The fastest code of any corner or crossing is 6.4225 GHz, on ss_cold
transistors with resistors and capacitors 15 % low (ring bench with `--corner ss_cold --at res_scale=0.85
--at cap_scale=0.85`, schematic, commit a6760b5, 94 CPU s). `make crossed-corners` had given 6.4036 GHz
there, and the locked corners reach at most 5.9232 GHz (ss_cold, CI run of commit 51454db). With the
16-seed run's 2.531 % at 3σ, clk_1g is timed at 578.5 ps (1.729 GHz) and clk_word at 1157.0 ps.
`rtl/rx_logic.sdc` holds these periods and the crossings between clk_ref and the ring's clocks.

Earlier versions of this page timed clk_1g at 628.9 ps (5.908 GHz) and then at 627.3 ps (5.9232 GHz).
The section on the frequency counter below was made at 628.9 ps. The routed logic is timed by the flow
(design note "Logic through the stock flow").

`make logic-timing` gives an estimate of that timing before the flow. It synthesises rx_logic with Yosys
and ABC onto the ASAP7 RVT cells of the flow's platform at the slow corner, with the flow's own ABC
script and adder map and with the clk_1g period as ABC's delay target, and then times the netlist with
OpenSTA against the SDC. The clocks are ideal, and there is no placement, no wire, no clock tree, no
buffering of the reset nets and no derate.

## Frequency counter

With the ring clock in the SDC, the 16-bit clk_1g counter of the frequency counter met by only 14.6 ps
(580 ps from the clock edge to the counter's top bit, through an incrementer mapped as a chain of OR
gates). The flow's 5 % derate alone would take 29 ps of that. The counter's high byte now adds a carry that is registered one cycle
ahead, when the low byte reads 0xfe, so each byte's adder spans only eight bits. The counter then meets
by 228 ps. The count sequence is unchanged. An Icarus run of the new counter beside the previous one over
71,000 clk_1g cycles, with a reset in between, found no difference in the binary count, the Gray copy or
the count in clk_ref, while a copy with the flag at 0xfd differed in 574 cycles. `tests/test_logic_timing.py`
repeats the comparison against a plain binary count, for the counter and for that faulty copy.

## PRBS bit counter

With clk_1g at 580.2 ps (the crossing's 6.4036 GHz of `make crossed-corners`), the routed layout of
commit dda4ce5, timed again at the slow corner, missed clk_word by 20.2 ps at the PRBS checker's bit count
(prbs.bit_count[23]). The count adds 32 to a 32-bit register, so its top 27 bits form an incrementer,
which ABC mapped as a chain of 13 OR gates. In the estimate its top bit settled 940 ps after the clock
edge. The count is now kept as 27 bits of words in three 9-bit segments.
Each segment has a flag, registered beside it, that says it reads all ones. A segment counts when the
flags of every segment below it are set, and the count saturates when all three are set. No adder spans
more than nine bits, and the bit count that the checker gives, its reset, clear and saturation at
0xffffffe0 are unchanged cycle by cycle. In the estimate the bit count's worst slack went from 141.2 to
631.2 ps.

`tests/test_logic_timing.py` runs the checker in Icarus beside a copy of the previous one
(`tests/cases/prbs_checker_plain.sv`) with random words, clears and counting runs, and loads both counts
below the middle segment's carry and below saturation. It found no difference in the bit count, the error
count or the lock in 7,202 cycles. Copies with a segment's flag set at 0x1fd, or with the top segment's
carry taken from the middle flag alone, differ in 603 and 1,062 cycles. The checker's own cocotb tests
also step the count across two carries and into saturation.

## Results

The worst setup slack of each block comes from `tools/logic_timing.py` on the RTL of commit 9517df5
(estimate, slow corner, clk_1g at 578.5 ps, 12,085 cells, 27.5 CPU s). The last column is the same script
on the same RTL with the previous PRBS checker.

| block | clock | worst setup slack | worst endpoint | previous bit count |
|---|---|---|---|---|
| word_stage | clk_1g | 127.1 ps | data_newer, from the lane's words | 127.1 ps |
| frequency_counter | clk_1g | 163.1 ps | binary_1g | 160.7 ps |
| eye_scan | clk_word | 164.4 ps | beats | 228.0 ps |
| trim_search | clk_word | 205.2 ps | trial | 287.9 ps |
| integral_path | clk_word | 222.8 ps | up_count | 284.0 ps |
| prbs_checker | clk_word | 261.0 ps | flag_count | 141.2 ps (bit_count) |
| snapshot_sync | clk_word | 299.8 ps | held | 377.2 ps |
| register_block | clk_ref | 3591.3 ps | reg_rdata | 3588.6 ps |
| sequencer | clk_ref | 7010.3 ps | dac_kept | 7087.7 ps |

The other clk_word blocks moved by 61 to 83 ps between the two runs although their RTL is the same,
because ABC maps the whole design against one delay target, so a change anywhere can move them.

| figure | value |
|---|---|
| worst setup slack, clk_1g | 127.1 ps (data_1g into data_newer) |
| worst setup slack, clk_word | 160.1 ps (data_newer into data_word, half a clk_1g period) |
| worst setup slack, clk_ref | 3591.3 ps |
| worst bounded crossing | 405.5 ps (the Gray count into clk_ref) |
| worst hold slack | 8.8 ps (reg_wdata into the register block, at the SDC's minimum input delay of 0) |
| unconstrained endpoints | 0 |

The worst clk_1g path is the lane's words into the falling-edge capture, and its slack follows only from
the SDC's input delay of a quarter of clk_1g and the capture flop's setup.

## Reset recovery

The recovery checks fail by 4.9 ns in the estimate, because each reset synchroniser drives its whole
domain (978 pins for clk_word) through one inverter. Synthesis has no buffering for a net that runs from
a register to register pins, and the flow's repair of maximum fanout and slew builds that tree. The
script prints the recovery and removal slacks on their own lines and leaves them out of the worst setup
and hold slacks.

## Constraints

The clocks are asynchronous, but the SDC sets no clock group. With set_clock_groups -asynchronous,
OpenSTA dropped the set_max_delay on the Gray count as well (report_checks to the Gray capture then
showed only its recovery path). Every crossing carries its own bound with set_max_delay
-ignore_clock_latency and has no hold check, and a crossing that is added without such an exception is
timed as a synchronous path and shows as a failure.

clk_word is created on the gate that the divider register drives, not on the register's output. With
ideal clocks a generated clock on the register's own output timed the register's feedback without its
clock-to-output delay, and the hold check of the divider failed by 12.6 ps. On the gate the feedback is a
plain clk_1g path with 67.7 ps of hold.
