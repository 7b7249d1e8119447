# Logic through the stock flow

The logic (top rx_logic) goes from RTL to a routed, filled layout through the stock
OpenROAD-flow-scripts on the asap7 platform. `flow/run_flow.py` runs `make finish` in `$FLOW_HOME` with
`flow/config.mk` as the design configuration and a work folder of your choice, and then times the routed
layout once for each corner in an OpenROAD session of its own (`flow/corner_timing.tcl`). You run it as

```
python3 flow/run_flow.py --work build/flow
```

and the flow bench (`benches/flow.py`) does the same into its run folder and reads the figures from the
flow's reports. `tools/plot_routed.py --work build/flow` draws the routed metals into
`doc/plots/logic_routed.png`. The flow's own `make lvs` fails as installed and is not used, and its
KLayout DRC (`make drc`) is not run. The router's violation count is the layout check here.

## Settings

| setting | value | reason |
|---|---|---|
| PLATFORM, CORNER | asap7, WC | synthesis maps against the slow Liberty, since the platform's default corner is the fast one |
| CORNERS | slow fast, with the platform's WC and BC NLDM lists | repair sees both corners |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | clk_1g's period from `rtl/rx_logic.sdc`, passed in by the script | the stock search reads only a literal `-period` |
| ADDER_MAP_FILE | empty | see below |
| CORE_UTILIZATION, CORE_MARGIN, PLACE_DENSITY | 40 %, 2 µm, 0.60 | 68 µm square die, 44 % of the core filled by cells at the end, no router violation left |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | see below |
| FASTROUTE_TCL | `flow/fastroute.tcl` | half of every layer left to the detailed router, see below |
| HOLD_SLACK_MARGIN | 10 ps | the repair closes hold with margin over the difference between the flow's estimates and the extracted layout |
| PRE_CTS_TCL | `flow/pre_cts.tcl` | keeps the gate that carries clk_word, see below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the hook sets `::clock_tree_built`, reads the constraints again against the built tree, repairs timing and legalises |
| NUM_CORES | 4 | see CPU time below |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | the static drop analysis is skipped, since nothing judges it here |

The flow reads `flow/rx_logic.sdc`. It sources the logic's constraints in `rtl/rx_logic.sdc` (passed as
RX_LOGIC_CONSTRAINTS), adds the on-chip derate of 0.95 early and 1.05 late on every cell and net delay,
and propagates the clocks once the tree is built. The derate therefore holds in every repair and in the
timing of the routed layout, and the flow writes it back into its final constraints (`6_final.sdc`),
where the bench reads it.

## Clocks

clk_1g is timed at the ring's fastest code divided by four, raised by the ring's 3σ mismatch spread and
by 5 %. The ring bench (schematic, CI run of commit 51454db) printed a fastest code of 5.9232 GHz at
ss_cold, the highest of the four corners, and the 16-seed run at tt gives 2.531 % at 3σ, so clk_1g is
4000 / (5.9232 × 1.02531 × 1.05) = 627.3 ps and clk_word 1254.6 ps. clk_ref is 8 ns.

## Figures

The figures come from the flow bench at commit dda4ce5 (`signoff sim signoff/revolvingphase.toml flow
--out build/work/flow/bench3 -j 1`), on the routed layout with parasitics extracted by the flow. Each
corner is timed alone with its own Liberty, the clocks propagated and the 5 % derate.

| figure | value | limit | where |
|---|---|---|---|
| setup slack | 73.9 ps | at least 0 | slow, clk_word, prbs.bit_count[23] |
| hold slack | 14.6 ps | at least 0 | fast, clk_ref, status_crossing.acknowledge_sync.level_sync |
| router violations | 0 | at most 0 | detailed route, after 6 iterations |
| derate | 5 % | at least 5 % | read back from `6_final.sdc` |
| clk_1g period, by its source port | 0.6273 ns | at most 1.0 ns | |
| clk_word period | 1.2546 ns | at most 2.0 ns | |

| corner | worst setup slack | worst hold slack |
|---|---|---|
| slow | 73.9 ps (clk_word, prbs.bit_count[23]) | 41.0 ps (clk_ref, level synchroniser) |
| fast | 182.7 ps (clk_1g, words.data_newer[11]) | 14.6 ps (clk_ref, level synchroniser) |

At the slow corner clk_1g keeps 172.5 ps (counter.binary_1g[15]), the Gray crossing 433.8 ps under its
one-period bound, clk_ref 3.4 ns, and the reset's recovery 401.8 ps. The stock final report of the same
run, with both corners in one session, gave 73.9 ps of setup and 15.0 ps of hold slack. The layout holds
13,925 cells on 1833 µm² and 40.6 mm of routed wire. Of the cells, 1566 are tie cells, since every flop
with an asynchronous reset ties its unused set pin, 163 are clock buffers and 268 hold buffers.

![Routed logic, metals M1 to M7, from the flow bench's run of commit dda4ce5](../plots/logic_routed.png)

## Ring at 6.4036 GHz

Outside CI, `make crossed-corners` gave 6.4036 GHz at the fastest code on ss_cold transistors with
resistors and capacitors 15 % low. That asks for a clk_1g of 580.2 ps, 47.1 ps shorter, and a clk_word
94.1 ps shorter. The routed layout of the run above, timed again at the slow corner with that clock and
the same constraints and derate, keeps 125.4 ps of setup slack on clk_1g and 386.7 ps on the Gray
crossing, but misses on clk_word by 20.2 ps (prbs.bit_count[23] again). The routed setup slack of
73.9 ps therefore covers 73.9 of the 94.1 ps that clk_word would lose, about four fifths of the gap, and
clk_word's logic meets a clk_1g down to about 590 ps, a ring at about 6.29 GHz at ss_cold. This is a
timing run on the present layout, not a layout closed at the shorter clock.

## CPU time

The flow bench's run took 2039 CPU seconds and 11.7 minutes of wall time with four threads, 3.4 times
the CI budget's 600 s for the flow point, so the flow point misses its CPU target. The detailed router
took 1646 s of it (two full passes of 10 and 11 CPU minutes, then four short ones), and the rest of the
flow about 390 s. Threads do not lower the CPU time, but one thread would run the detailed router alone
for about 27 minutes and the whole flow past the bench's 30-minute time-out, so the flow runs with four
threads. Before the global route left half of every layer free (see below), the flow took 3062 CPU seconds
(commit 379b6ab), 2468 s of it in the detailed router.

## Planted slip

`tests/faults/flow_word_clock_divide.patch` generates clk_word from clk_1g divided by four, the ring's
own division, in place of the word stage's division by two. The flow still completes, and every row
but one still passes, because the word clock's logic is then timed at twice its true period. The flow
bench in a copy of commit dbf4f4f with the patch applied (`signoff sim signoff/revolvingphase.toml flow
--out build/work/flow/fault_run -j 1`) printed period_word_ns = 2.5091, which fails flow_period_word
(at most 2.0 ns), with 174.2 ps of setup and 20.0 ps of hold slack, no router violation, and 2113 CPU s.

## Problems met on the way

### Clock tree builder crash

The first run stopped in the clock tree builder with a segmentation fault (in
`Sta::checkFanoutPreamble`, called from its characterisation). clk_word is a generated clock on the
inverter that the divider register drives, and the stock CTS step first runs `repair_clock_inverters`,
which clones a clock-tree inverter next to each of its loads and removes the original. The generated
clock then lost its source pin. Dropping the generated clock or skipping `repair_clock_inverters` let
the tree build in a test session. `flow/pre_cts.tcl` now sets dont_touch on the gate of every generated
clock, and the tree builds with the stock script.

### Adders at the slow corner

With the platform's adder map, synthesis turned every incrementer into a ripple of HAxp5 half adders,
the weakest half adder of the library, which the platform's own dont-use list keeps out of the rest of
the mapping. The PRBS checker's 32-bit bit and error counters then missed clk_word by 226 ps after the
clock tree and by 324 ps after global routing (prbs.bit_count[18] and [15]). With ADDER_MAP_FILE empty,
ABC maps the adders as it does in the timing estimate, and the same counters now hold the worst setup
slack of the design at 73.9 ps. The RTL is unchanged.

### Gray crossing lost its bound

After the clock tree the first Gray capture flop, counter.gray_meta[0], missed setup by 113 ps and hold
within the margin. Synthesis had merged gray_1g[0] into binary_1g[1], which always holds the same value,
so the path started at a register that the SDC's `set_max_delay -from counter.gray_1g*` did not name,
and it was timed as a synchronous clk_1g to clk_ref path. The bound and its hold exception now start
from the clock clk_1g and end at the capture flops, which take nothing but the Gray count. The routed
Gray crossing keeps 433.8 ps under its one-period bound.

### Router pin access

The detailed router and the global router each spent about 5 CPU minutes in pin access, because abutting
cells form groups whose access patterns are searched together (9,162 groups). With one site of padding
between cells (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) each cell is its own group, and pin access took
35 s in the global router and 25 s in the detailed router of a test run with one thread.

### Router time

With the platform's global routing adjustment of a quarter (flow bench at commit 379b6ab), the global
route put nearly all of the wire on M2 and M3, and the detailed router's two full passes took 15 and 16
CPU minutes (2747 and 190 violations after them). `flow/fastroute.tcl` leaves half of every layer to the detailed router. The
passes then took 10 and 11 CPU minutes (2502 and 197 violations), the router finished clean as before,
and the setup slack moved from 71.3 to 73.9 ps. The router still takes four fifths of the run.
