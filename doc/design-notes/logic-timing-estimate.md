# Logic paths at the ring's top frequency

The logic must close timing with clk_1g at the ring's fastest code divided by four, raised by the ring's
3σ mismatch spread and by 5 %. The fastest code reaches 5.908 GHz at ss_cold (ring bench, schematic)
and the 16-seed run at tt gives 2.531 % at 3σ, so clk_1g is timed at 628.9 ps (1.590 GHz) and clk_word
at 1257.8 ps. `rtl/rx_logic.sdc` holds these periods and the crossings between clk_ref and the ring's
clocks.

The figures below were made at 628.9 ps. The ring bench of the CI run of commit 51454db gives 5.9232 GHz at
ss_cold, so the constraints now time clk_1g at 627.3 ps and clk_word at 1254.6 ps. At that period the
estimate's worst clk_1g slack is 139.26 ps (`tools/logic_timing.py`, 38.5 CPU s). The routed logic is
timed by the flow (design note "Logic through the stock flow").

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

## Results

The worst setup slack of each block comes from `tools/logic_timing.py` on the present RTL (estimate,
slow corner, 11,452 cells, 37 CPU s). The previous counter is in the last column, from the same script on
the RTL before the change.

| block | clock | worst setup slack | worst endpoint | previous counter |
|---|---|---|---|---|
| word_stage | clk_1g | 139.7 ps | data_newer, from the lane's words | 139.7 ps |
| frequency_counter | clk_1g | 228.0 ps | binary_1g | 14.6 ps |
| eye_scan | clk_word | 218.4 ps | changes | 347.6 ps |
| integral_path | clk_word | 263.4 ps | up_count | 414.6 ps |
| prbs_checker | clk_word | 264.9 ps | flag_count | 327.8 ps |
| trim_search | clk_word | 281.9 ps | kept | 388.2 ps |
| snapshot_sync | clk_word | 378.0 ps | held | 470.7 ps |
| register_block | clk_ref | 3560.4 ps | reg_rdata | 3553.3 ps |
| sequencer | clk_ref | 7015.7 ps | band | 7090.7 ps |

The clk_word blocks moved by 60 to 150 ps between the two runs although their RTL did not change,
because ABC maps the whole design against one delay target, so a change anywhere can move them.

| figure | value |
|---|---|
| worst setup slack, clk_1g | 139.7 ps (data_1g into data_newer) |
| worst setup slack, clk_word | 185.3 ps (data_newer into data_word, half a clk_1g period) |
| worst setup slack, clk_ref | 3560.4 ps |
| worst bounded crossing | 454.6 ps (the Gray count into clk_ref) |
| worst hold slack | 7.0 ps (reg_wdata into the register block, at the SDC's minimum input delay of 0) |
| unconstrained endpoints | 0 |

The worst clk_1g path is the lane's words into the falling-edge capture, and its slack follows only from
the SDC's input delay of a quarter of clk_1g and the capture flop's setup.

## Reset recovery

The recovery checks fail by 4.4 ns in the estimate, because each reset synchroniser drives its whole
domain (908 pins for clk_word) through one inverter. Synthesis has no buffering for a net that runs from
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
