# Latch tail starved by its clock pair

A clock pair in saturation on a 0.29 V coupled bias left the latch tail with under 0.1 V of drain at
ss_cold, and the latch swung only 55 mV. A saturated clock pair needs its own headroom, which the 0.665 V
supply cannot spare under a data pair and a load.

The clock switches now run in triode, coupled through 20 fF onto 0.77 vdd from a divider inside the cell.
At ss_cold the tail keeps 0.13 V and the data pair's source sits at 0.21 V.
