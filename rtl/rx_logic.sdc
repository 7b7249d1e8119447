# Receiver logic constraints

# Periods, in ps
# clk_1g is the ring's fastest code divided by four, raised by the ring's 3 sigma mismatch spread and by
# 5 %. The fastest code of any corner or crossing is 6.4225 GHz, from the ring bench on ss_cold transistors
# with resistors and capacitors 15 % low (--corner ss_cold --at res_scale=0.85 --at cap_scale=0.85,
# schematic, commit a6760b5). The locked corners reach at most 5.9232 GHz (ss_cold, CI run of commit
# 51454db). The spread of 2.531 % is from make ring-seeds (16 seeds, tt, schematic).
set ring_fastest_ghz 6.4225
set ring_spread_3sigma 0.02531
set ring_margin 0.05
set clk_1g_period [expr {4000.0 / ($ring_fastest_ghz * (1.0 + $ring_spread_3sigma) * (1.0 + $ring_margin))}]
set clk_word_period [expr {2.0 * $clk_1g_period}]

# clk_ref is the 125 MHz reference of the specification.
set clk_ref_period 8000.0

# Clocks
create_clock -name clk_1g -period $clk_1g_period [get_ports clk_1g]
create_clock -name clk_ref -period $clk_ref_period [get_ports clk_ref]

# Divide clk_1g by two
# clk_word is placed on the gate that the divider register drives, not on the register's own output,
# because that output also feeds the register back, and a clock source pin would time the feedback
# without the register's delay. The flow's clock tree builder also fails on a clock at a divider's output.
set divider [get_cells -of_objects [get_pins -filter "is_register_clock == 1" {words.clk_word*/*}]]
set divider_net [get_nets -of_objects [get_pins -of_objects $divider -filter "direction == output"]]
set divider_gates {}
foreach load [get_pins -of_objects $divider_net -filter "direction == input"] {
  set gate [get_cells -of_objects $load]
  if {[get_full_name $gate] ne [get_full_name $divider]} {
    lappend divider_gates $gate
  }
}
if {[llength $divider_gates] != 1} {
  error "clk_word: the divider drives [llength $divider_gates] gates besides itself, not one"
}
create_generated_clock -name clk_word -source [get_ports clk_1g] -divide_by 2 \
  [get_pins -of_objects [lindex $divider_gates 0] -filter "direction == output"]

# Lane words
# The lane's output bank opens on the rise of c2 that makes clk1g rise, 40 to 112 ps ahead of clk1g, so
# the words move within a quarter of clk_1g on either side of its rising edge. The logic takes them on
# the falling edge.
set lane_window [expr {0.25 * $clk_1g_period}]
set_input_delay -clock clk_1g -max $lane_window [get_ports {data_1g[*] edge_1g[*]}]
set_input_delay -clock clk_1g -min [expr {-$lane_window}] [get_ports {data_1g[*] edge_1g[*]}]

# Register port
set_input_delay -clock clk_ref -max [expr {0.5 * $clk_ref_period}] [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock clk_ref -max [expr {0.5 * $clk_ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

# Lane controls
# The ring and samplers take these as levels. Each is held to one period of the clock that drives it,
# so that every output carries a check.
set_output_delay -clock clk_word 0.0 [get_ports {dac[*] trim_d*[*] trim_e*[*]}]
set_output_delay -clock clk_ref 0.0 [get_ports {band[*] prop_en div_rst}]

# Reset
# rst_n clears every register at once, and reset_sync releases it on two edges of each clock.
set_false_path -from [get_ports rst_n]

# Crossings between clk_ref and the ring's clocks
# The clocks are asynchronous, but no clock group is set, because OpenSTA then drops the bounds below too.
# Each crossing is bounded instead, with no hold check, and a new crossing without an exception here
# is timed as a synchronous path and shows as a failure.

# Bound the Gray count to one clk_1g period, so that its bits reach clk_ref less than one count apart
# The bound starts from the clock, not from the Gray registers, because synthesis may merge a Gray bit
# into the binary count (gray_1g[0] always equals binary_1g[1]), and the capture flops take nothing else.
set gray_capture [get_cells {counter.gray_meta*}]
set_max_delay -ignore_clock_latency $clk_1g_period -from [get_clocks clk_1g] -to $gray_capture
set_false_path -hold -from [get_clocks clk_1g] -to $gray_capture

# Bound the first flop of each level synchroniser to one clk_word period, in both directions
set sync_stages [get_cells {*_sync.stage*}]
set ref_levels [get_cells {control.trim_run* control.integrate* control.scan_run* control.tracking*
  control.dac_toggle* registers.clear_toggle* status_crossing.request*}]
set word_levels [get_cells {status_crossing.acknowledge*}]
set_max_delay -ignore_clock_latency $clk_word_period -from $ref_levels -to $sync_stages
set_false_path -hold -from $ref_levels -to $sync_stages
set_max_delay -ignore_clock_latency $clk_word_period -from $word_levels -to $sync_stages
set_false_path -hold -from $word_levels -to $sync_stages

# Bound the status snapshot to one clk_word period
# The held copy is loaded with the acknowledge and taken only after the acknowledge has passed two
# clk_ref flops, more than one clk_ref period later, and it stays still until the next request.
set status_held [get_cells {status_crossing.held*}]
set status_taken [get_cells {status_crossing.target*}]
set_max_delay -ignore_clock_latency $clk_word_period -from $status_held -to $status_taken
set_false_path -hold -from $status_held -to $status_taken

# Bound the DAC request to one clk_word period
# The request changes with dac_toggle, and the integral path loads it only after the toggle has passed
# its two synchroniser flops, at least two clk_word periods later.
set dac_request [get_cells {control.dac_request*}]
set dac_code [get_cells {integral.dac*}]
set_max_delay -ignore_clock_latency $clk_word_period -from $dac_request -to $dac_code
set_false_path -hold -from $dac_request -to $dac_code

# Bound the sampler under test to one clk_word period
# SCAN_CONFIG is written before the scan starts, and the scan reads the sampler only while scan_run,
# which crosses through a synchroniser, is high.
set scan_sampler [get_cells {registers.scan_sampler*}]
set_max_delay -ignore_clock_latency $clk_word_period -from $scan_sampler -to [get_clocks clk_word]
set_false_path -hold -from $scan_sampler -to [get_clocks clk_word]
