* 1:4 demultiplexers

.subckt demux ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 clk1g data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 vdd vss

* widen the high phase of c2 for the gated clocks
* At the ring's top clock on slow, hot transistors c2 is high for only about 50 ps and peaks well under
* the rail, so the load windows shrank to runts that wrote no 0 into the output bank. c2b is therefore held
* low until a copy of c2 two inverters late has fallen too. That widens every window by two inverter delays
* and still leaves c2b high for 65 ps or more up to 7.2 GHz.
Xc2_delay0 c2 c2_mid vdd vss cmos_inv
Xc2_delay1 c2_mid c2_late vdd vss cmos_inv
Xc2b c2 c2_late c2b vdd vss cmos_nor2

* take clk1g on c2, then twice on the rising edge of c2b
* clk1g lags c2 by up to 110 ps at ss_hot, too close to the falling edge to sample there directly.
* The two phase bits change while c2b is high, so the gated clocks below are free of glitches. phase0 is
* delayed into the second flop, which shares its clock, to hold it 20 ps past the edge.
Xretime clk1g c2 retimed vdd vss cmos_tspc
Xphase0 retimed c2b phase0 phase0b vdd vss cmos_dff
Xphase0_delay phase0 phase0_late vdd vss cmos_delay
Xphase1 phase0_late c2b phase1 phase1b vdd vss cmos_dff

* gate c2b into one window in four for each bank
* load0 opens the output bank in the cycle in which clk1g rises, load1 to load3 the three staging banks.
* Each gated pulse is restored by two inverters, so the latches see full-swing edges.
Xgate0 c2b phase0b phase1 pulse0 vdd vss cmos_nor3
Xgate1 c2b phase0b phase1b pulse1 vdd vss cmos_nor3
Xgate2 c2b phase0 phase1b pulse2 vdd vss cmos_nor3
Xgate3 c2b phase0 phase1 pulse3 vdd vss cmos_nor3
Xload0b pulse0 load0b vdd vss cmos_inv
Xload1b pulse1 load1b vdd vss cmos_inv
Xload2b pulse2 load2b vdd vss cmos_inv
Xload3b pulse3 load3b vdd vss cmos_inv
Xload0 load0b load0 vdd vss cmos_inv
Xload1 load1b load1 vdd vss cmos_inv
Xload2 load2b load2 vdd vss cmos_inv
Xload3 load3b load3 vdd vss cmos_inv

* ad0: stage cycles 0 to 2, load all four into the output bank
Xstage0_ad0 ad0 load1 load1b ad0_s0b vdd vss cmos_latch
Xstage1_ad0 ad0 load2 load2b ad0_s1b vdd vss cmos_latch
Xstage2_ad0 ad0 load3 load3b ad0_s2b vdd vss cmos_latch
Xinvert_ad0 ad0 ad0_b vdd vss cmos_inv
Xout0_ad0 ad0_s0b load0 load0b data0 vdd vss cmos_out_latch
Xout1_ad0 ad0_s1b load0 load0b data4 vdd vss cmos_out_latch
Xout2_ad0 ad0_s2b load0 load0b data8 vdd vss cmos_out_latch
Xout3_ad0 ad0_b load0 load0b data12 vdd vss cmos_out_latch

* ae0: stage cycles 0 to 2, load all four into the output bank
Xstage0_ae0 ae0 load1 load1b ae0_s0b vdd vss cmos_latch
Xstage1_ae0 ae0 load2 load2b ae0_s1b vdd vss cmos_latch
Xstage2_ae0 ae0 load3 load3b ae0_s2b vdd vss cmos_latch
Xinvert_ae0 ae0 ae0_b vdd vss cmos_inv
Xout0_ae0 ae0_s0b load0 load0b edge0 vdd vss cmos_out_latch
Xout1_ae0 ae0_s1b load0 load0b edge4 vdd vss cmos_out_latch
Xout2_ae0 ae0_s2b load0 load0b edge8 vdd vss cmos_out_latch
Xout3_ae0 ae0_b load0 load0b edge12 vdd vss cmos_out_latch

* ad1: stage cycles 0 to 2, load all four into the output bank
Xstage0_ad1 ad1 load1 load1b ad1_s0b vdd vss cmos_latch
Xstage1_ad1 ad1 load2 load2b ad1_s1b vdd vss cmos_latch
Xstage2_ad1 ad1 load3 load3b ad1_s2b vdd vss cmos_latch
Xinvert_ad1 ad1 ad1_b vdd vss cmos_inv
Xout0_ad1 ad1_s0b load0 load0b data1 vdd vss cmos_out_latch
Xout1_ad1 ad1_s1b load0 load0b data5 vdd vss cmos_out_latch
Xout2_ad1 ad1_s2b load0 load0b data9 vdd vss cmos_out_latch
Xout3_ad1 ad1_b load0 load0b data13 vdd vss cmos_out_latch

* ae1: stage cycles 0 to 2, load all four into the output bank
Xstage0_ae1 ae1 load1 load1b ae1_s0b vdd vss cmos_latch
Xstage1_ae1 ae1 load2 load2b ae1_s1b vdd vss cmos_latch
Xstage2_ae1 ae1 load3 load3b ae1_s2b vdd vss cmos_latch
Xinvert_ae1 ae1 ae1_b vdd vss cmos_inv
Xout0_ae1 ae1_s0b load0 load0b edge1 vdd vss cmos_out_latch
Xout1_ae1 ae1_s1b load0 load0b edge5 vdd vss cmos_out_latch
Xout2_ae1 ae1_s2b load0 load0b edge9 vdd vss cmos_out_latch
Xout3_ae1 ae1_b load0 load0b edge13 vdd vss cmos_out_latch

* ad2: stage cycles 0 to 2, load all four into the output bank
Xstage0_ad2 ad2 load1 load1b ad2_s0b vdd vss cmos_latch
Xstage1_ad2 ad2 load2 load2b ad2_s1b vdd vss cmos_latch
Xstage2_ad2 ad2 load3 load3b ad2_s2b vdd vss cmos_latch
Xinvert_ad2 ad2 ad2_b vdd vss cmos_inv
Xout0_ad2 ad2_s0b load0 load0b data2 vdd vss cmos_out_latch
Xout1_ad2 ad2_s1b load0 load0b data6 vdd vss cmos_out_latch
Xout2_ad2 ad2_s2b load0 load0b data10 vdd vss cmos_out_latch
Xout3_ad2 ad2_b load0 load0b data14 vdd vss cmos_out_latch

* ae2: stage cycles 0 to 2, load all four into the output bank
Xstage0_ae2 ae2 load1 load1b ae2_s0b vdd vss cmos_latch
Xstage1_ae2 ae2 load2 load2b ae2_s1b vdd vss cmos_latch
Xstage2_ae2 ae2 load3 load3b ae2_s2b vdd vss cmos_latch
Xinvert_ae2 ae2 ae2_b vdd vss cmos_inv
Xout0_ae2 ae2_s0b load0 load0b edge2 vdd vss cmos_out_latch
Xout1_ae2 ae2_s1b load0 load0b edge6 vdd vss cmos_out_latch
Xout2_ae2 ae2_s2b load0 load0b edge10 vdd vss cmos_out_latch
Xout3_ae2 ae2_b load0 load0b edge14 vdd vss cmos_out_latch

* ad3: stage cycles 0 to 2, load all four into the output bank
Xstage0_ad3 ad3 load1 load1b ad3_s0b vdd vss cmos_latch
Xstage1_ad3 ad3 load2 load2b ad3_s1b vdd vss cmos_latch
Xstage2_ad3 ad3 load3 load3b ad3_s2b vdd vss cmos_latch
Xinvert_ad3 ad3 ad3_b vdd vss cmos_inv
Xout0_ad3 ad3_s0b load0 load0b data3 vdd vss cmos_out_latch
Xout1_ad3 ad3_s1b load0 load0b data7 vdd vss cmos_out_latch
Xout2_ad3 ad3_s2b load0 load0b data11 vdd vss cmos_out_latch
Xout3_ad3 ad3_b load0 load0b data15 vdd vss cmos_out_latch

* ae3: stage cycles 0 to 2, load all four into the output bank
Xstage0_ae3 ae3 load1 load1b ae3_s0b vdd vss cmos_latch
Xstage1_ae3 ae3 load2 load2b ae3_s1b vdd vss cmos_latch
Xstage2_ae3 ae3 load3 load3b ae3_s2b vdd vss cmos_latch
Xinvert_ae3 ae3 ae3_b vdd vss cmos_inv
Xout0_ae3 ae3_s0b load0 load0b edge3 vdd vss cmos_out_latch
Xout1_ae3 ae3_s1b load0 load0b edge7 vdd vss cmos_out_latch
Xout2_ae3 ae3_s2b load0 load0b edge11 vdd vss cmos_out_latch
Xout3_ae3 ae3_b load0 load0b edge15 vdd vss cmos_out_latch

* wire loads
Cw_c2_mid c2_mid 0 {0.15f*wire_scale*cap_scale}
Cw_c2_late c2_late 0 {0.15f*wire_scale*cap_scale}
Cw_c2b c2b 0 {0.15f*wire_scale*cap_scale}
Cw_retimed retimed 0 {0.15f*wire_scale*cap_scale}
Cw_phase0 phase0 0 {0.15f*wire_scale*cap_scale}
Cw_phase0_late phase0_late 0 {0.15f*wire_scale*cap_scale}
Cw_phase0b phase0b 0 {0.15f*wire_scale*cap_scale}
Cw_phase1 phase1 0 {0.15f*wire_scale*cap_scale}
Cw_phase1b phase1b 0 {0.15f*wire_scale*cap_scale}
Cw_pulse0 pulse0 0 {0.15f*wire_scale*cap_scale}
Cw_pulse1 pulse1 0 {0.15f*wire_scale*cap_scale}
Cw_pulse2 pulse2 0 {0.15f*wire_scale*cap_scale}
Cw_pulse3 pulse3 0 {0.15f*wire_scale*cap_scale}
Cw_load0 load0 0 {0.15f*wire_scale*cap_scale}
Cw_load1 load1 0 {0.15f*wire_scale*cap_scale}
Cw_load2 load2 0 {0.15f*wire_scale*cap_scale}
Cw_load3 load3 0 {0.15f*wire_scale*cap_scale}
Cw_load0b load0b 0 {0.15f*wire_scale*cap_scale}
Cw_load1b load1b 0 {0.15f*wire_scale*cap_scale}
Cw_load2b load2b 0 {0.15f*wire_scale*cap_scale}
Cw_load3b load3b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s0b ad0_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s1b ad0_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s2b ad0_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_b ad0_b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s0b ae0_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s1b ae0_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s2b ae0_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_b ae0_b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s0b ad1_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s1b ad1_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s2b ad1_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_b ad1_b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s0b ae1_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s1b ae1_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s2b ae1_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_b ae1_b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s0b ad2_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s1b ad2_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s2b ad2_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_b ad2_b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s0b ae2_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s1b ae2_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s2b ae2_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_b ae2_b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s0b ad3_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s1b ad3_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s2b ad3_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_b ad3_b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s0b ae3_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s1b ae3_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s2b ae3_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_b ae3_b 0 {0.15f*wire_scale*cap_scale}

* routes of the words to the logic, from the floorplan
Cw_data0 data0 0 {1f*wire_scale*cap_scale}
Cw_data1 data1 0 {1f*wire_scale*cap_scale}
Cw_data2 data2 0 {1f*wire_scale*cap_scale}
Cw_data3 data3 0 {1f*wire_scale*cap_scale}
Cw_data4 data4 0 {1f*wire_scale*cap_scale}
Cw_data5 data5 0 {1f*wire_scale*cap_scale}
Cw_data6 data6 0 {1f*wire_scale*cap_scale}
Cw_data7 data7 0 {1f*wire_scale*cap_scale}
Cw_data8 data8 0 {1f*wire_scale*cap_scale}
Cw_data9 data9 0 {1f*wire_scale*cap_scale}
Cw_data10 data10 0 {1f*wire_scale*cap_scale}
Cw_data11 data11 0 {1f*wire_scale*cap_scale}
Cw_data12 data12 0 {1f*wire_scale*cap_scale}
Cw_data13 data13 0 {1f*wire_scale*cap_scale}
Cw_data14 data14 0 {1f*wire_scale*cap_scale}
Cw_data15 data15 0 {1f*wire_scale*cap_scale}
Cw_edge0 edge0 0 {1f*wire_scale*cap_scale}
Cw_edge1 edge1 0 {1f*wire_scale*cap_scale}
Cw_edge2 edge2 0 {1f*wire_scale*cap_scale}
Cw_edge3 edge3 0 {1f*wire_scale*cap_scale}
Cw_edge4 edge4 0 {1f*wire_scale*cap_scale}
Cw_edge5 edge5 0 {1f*wire_scale*cap_scale}
Cw_edge6 edge6 0 {1f*wire_scale*cap_scale}
Cw_edge7 edge7 0 {1f*wire_scale*cap_scale}
Cw_edge8 edge8 0 {1f*wire_scale*cap_scale}
Cw_edge9 edge9 0 {1f*wire_scale*cap_scale}
Cw_edge10 edge10 0 {1f*wire_scale*cap_scale}
Cw_edge11 edge11 0 {1f*wire_scale*cap_scale}
Cw_edge12 edge12 0 {1f*wire_scale*cap_scale}
Cw_edge13 edge13 0 {1f*wire_scale*cap_scale}
Cw_edge14 edge14 0 {1f*wire_scale*cap_scale}
Cw_edge15 edge15 0 {1f*wire_scale*cap_scale}

.ends demux
