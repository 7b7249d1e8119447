* divide by four

.subckt divider c2 div_rst clk1g vdd vss

* count in Johnson code, reset synchronously to both states high (clk1g low)
* Each next state is delayed before its flop. The two flops share c2, so without the delay the hold
* at each flop would be only the other's clock-to-output and the gate, 15 ps at ff_cold.
Xnext0 state1 div_rst next0 vdd vss cmos_nor2
Xnext1 state0b div_rst next1 vdd vss cmos_nor2
Xdelay0 next0 next0_late vdd vss cmos_delay
Xdelay1 next1 next1_late vdd vss cmos_delay
Xstate0 next0_late c2 state0 vdd vss cmos_tspc
Xstate1 next1_late c2 state1 vdd vss cmos_tspc
Xinvert0 state0 state0b vdd vss cmos_inv

* drive clk1g
Xdrive state1 clk1g vdd vss cmos_inv

* wire loads
Cw_next0 next0 0 {0.15f*wire_scale*cap_scale}
Cw_next1 next1 0 {0.15f*wire_scale*cap_scale}
Cw_next0_late next0_late 0 {0.15f*wire_scale*cap_scale}
Cw_next1_late next1_late 0 {0.15f*wire_scale*cap_scale}
Cw_state0 state0 0 {0.15f*wire_scale*cap_scale}
Cw_state1 state1 0 {0.15f*wire_scale*cap_scale}
Cw_state0b state0b 0 {0.15f*wire_scale*cap_scale}

* global estimate of clk1g to the logic
Cw_clk1g clk1g 0 {10f*wire_scale*cap_scale}

.ends divider
