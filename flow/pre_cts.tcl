# Clock tree preparation

# Keep the gate that carries clk_word
# repair_clock_inverters clones a clock inverter beside its loads and removes it, which leaves the
# generated clock without its source pin and crashes the tree builder.
foreach clock [all_clocks] {
  if {[get_property $clock is_generated]} {
    foreach pin [get_property $clock sources] {
      set_dont_touch [get_cells -of_objects $pin]
    }
  }
}
