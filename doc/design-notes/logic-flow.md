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
| CORE_UTILIZATION, CORE_MARGIN, PLACE_DENSITY | 40 %, 2 µm, 0.60 | 71 µm square die, 44 % of the core filled by cells at the end, no router violation left |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | see below |
| FASTROUTE_TCL | `flow/fastroute.tcl` | half of every layer left to the detailed router, 70 % of M2 and M3, see below |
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

clk_1g is timed at the ring's fastest code of any corner or crossing divided by four, raised by the
ring's 3σ mismatch spread and by 5 %. The ring bench on ss_cold transistors with resistors and capacitors
15 % low (`signoff sim signoff/revolvingphase.toml ring --corner ss_cold --at res_scale=0.85 --at
cap_scale=0.85`, schematic, commit a6760b5) printed a fastest code of 6.4225 GHz. That is above the
6.4036 GHz that `make crossed-corners` had given there, and above every locked corner (5.9232 GHz at
ss_cold, CI run of commit 51454db). The 16-seed run at tt gives 2.531 % at 3σ, so clk_1g is
4000 / (6.4225 × 1.02531 × 1.05) = 578.5 ps and clk_word 1157.0 ps. clk_ref is 8 ns.

## Figures

The figures come from the flow bench (`signoff sim signoff/revolvingphase.toml flow --out
build/top-clock/flow_attempt -j 4`) on the RTL, constraints and flow settings of commit 9517df5, on the
routed layout with parasitics extracted by the flow. Each corner is timed alone with its own Liberty, the
clocks propagated and the 5 % derate.

| figure | value | limit | where |
|---|---|---|---|
| setup slack | 119.0 ps | at least 0 | slow, clk_1g, counter.binary_1g[15] |
| hold slack | 22.4 ps | at least 0 | fast, clk_word, trim_run_sync.level_sync |
| router violations | 0 | at most 0 | detailed route, after 4 iterations |
| derate | 5 % | at least 5 % | read back from `6_final.sdc` |
| clk_1g period, by its source port | 0.5785 ns | at most 1.0 ns | |
| clk_word period | 1.1570 ns | at most 2.0 ns | |

| corner | worst setup slack | worst hold slack |
|---|---|---|
| slow | 119.0 ps (clk_1g, counter.binary_1g[15]) | 39.9 ps (clk_1g, words.edge_newer[8]) |
| fast | 170.2 ps (clk_1g, words.data_newer[7]) | 22.4 ps (clk_word, trim_run_sync.level_sync) |

At the slow corner clk_word keeps 131.1 ps (scan.longest_quiet[7], the eye scan), the Gray crossing
384.3 ps under its one-period bound, clk_ref 3.4 ns, and the reset's recovery 345.7 ps. In the PRBS
checker the bit count keeps 555.0 ps and the error count 234.6 ps (an OpenROAD session on the same
layout at the slow corner). The stock final report of the same run, with both corners in one session,
gave 119.0 ps of setup and 21.5 ps of hold slack. The layout holds 15,052 cells on 1965 µm² and 45.4 mm
of routed wire. Of the cells, 1654 are tie cells, since every flop with an asynchronous reset ties its
unused set pin, 242 are clock buffers and inverters and 856 are repair buffers.

![Routed logic, metals M1 to M7, from the flow bench's run of commit 9517df5](../plots/logic_routed.png)

## CPU time

The flow bench's run took 1968 CPU seconds and 13.9 minutes of wall time with four threads, 2.2 times
the CI budget's 900 s target for the flow point, so the flow point still misses its CPU target. The
detailed router took 1466 s of it (two full passes of 579 and 683 CPU s, then two short ones), the steps
before it 400 s (global route 100 s) and the steps after it about 100 s. Threads do not lower the CPU
time, but one thread would run the detailed router alone for about 25 minutes and the whole flow past the
bench's 30-minute time-out, so the flow runs with four threads.

Each attempt to cut the CPU time was one run of the flow bench at clk_1g 578.5 ps with the RTL of commit
9517df5. Neither loosens the period, the derate or a check.

| attempt | detailed route | full passes | whole bench | setup, hold slack | kept |
|---|---|---|---|---|---|
| 70 % of M2 and M3 left to the detailed router, half of the layers above | 1466 s, 4 iterations | 579 s, 683 s | 1968 s | 119.0, 22.4 ps | yes |
| the same, with PLACE_DENSITY 0.50 | 1590 s, 4 iterations | 620 s, 752 s | 2148 s | 116.7, 17.4 ps | no |

With half of every layer (commit dda4ce5, clk_1g at 627.3 ps) the router's full passes took 10 and 11 CPU
minutes and left 197 violations, and four short passes followed, 1646 s in all. With 70 % of M2 and M3 the
full passes cost the same, but they left 87 violations and two short passes finished the route. The
spread placement made both full passes slower. The two full passes, about 21 CPU minutes whatever the
routing resources and density, are where a further cut must come from.

## Planted slip

`tests/faults/flow_word_clock_divide.patch` generates clk_word from clk_1g divided by four, the ring's
own division, in place of the word stage's division by two. The flow still completes, and every row
but one still passes, because the word clock's logic is then timed at twice its true period. The flow
bench in a copy of commit dbf4f4f with the patch applied (`signoff sim signoff/revolvingphase.toml flow
--out build/work/flow/fault_run -j 1`) printed period_word_ns = 2.5091, which fails flow_period_word
(at most 2.0 ns), with 174.2 ps of setup and 20.0 ps of hold slack, no router violation, and 2113 CPU s.
At clk_1g 578.5 ps the patch still applies to `rtl/rx_logic.sdc`, and the patched constraints read on the
routed layout above give clk_word 2314.0 ps, which fails the same row. The flow bench was not run again
with the patch.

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
ABC maps the adders as it does in the timing estimate, and the same counters then held the worst setup
slack of the design, 73.9 ps with clk_1g at 627.3 ps (commit dda4ce5), with the RTL unchanged.

### Gray crossing lost its bound

After the clock tree the first Gray capture flop, counter.gray_meta[0], missed setup by 113 ps and hold
within the margin. Synthesis had merged gray_1g[0] into binary_1g[1], which always holds the same value,
so the path started at a register that the SDC's `set_max_delay -from counter.gray_1g*` did not name,
and it was timed as a synchronous clk_1g to clk_ref path. The bound and its hold exception now start
from the clock clk_1g and end at the capture flops, which take nothing but the Gray count. The routed
Gray crossing keeps 384.3 ps under its one-period bound at clk_1g 578.5 ps.

### Router pin access

The detailed router and the global router each spent about 5 CPU minutes in pin access, because abutting
cells form groups whose access patterns are searched together (9,162 groups). With one site of padding
between cells (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) each cell is its own group, and pin access took
35 s in the global router and 25 s in the detailed router of a test run with one thread.

### Router time

With the platform's global routing adjustment of a quarter (flow bench at commit 379b6ab), the global
route put nearly all of the wire on M2 and M3, and the detailed router's two full passes took 15 and 16
CPU minutes (2747 and 190 violations after them). `flow/fastroute.tcl` leaves half of every layer to the
detailed router, and 70 % of M2 and M3, which carry every cell pin's access. The full passes took 10 and
11 CPU minutes with half of every layer, and they still do with 70 % of M2 and M3, but the router now
finishes clean after two short passes in place of four. The router still takes three quarters of the run.

### PRBS bit counter at the crossing's clock

With clk_1g at 580.2 ps (the crossing's 6.4036 GHz from `make crossed-corners`), the routed layout of
commit dda4ce5, timed again at the slow corner with the same constraints and derate, kept 125.4 ps of setup
slack on clk_1g and 386.7 ps on the Gray crossing but missed clk_word by 20.2 ps at prbs.bit_count[23].
The bit count adds 32 to a 32-bit register, and synthesis built its 27-bit incrementer as one chain of OR
gates. The count is now kept in three 9-bit segments, each with a registered flag that it reads all ones,
and a segment counts when the flags below it are set. The bit count is unchanged cycle by cycle (design
note "Logic paths at the ring's top frequency"). In the routed layout at 578.5 ps the bit count keeps
555.0 ps, and the worst clk_word endpoint is the eye scan's at 131.1 ps.
