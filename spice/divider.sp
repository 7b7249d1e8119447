* divide by four

.subckt divider c2 div_rst clk1g vdd vss

* count in Johnson code, reset synchronously
Xnext0 state1 div_rst next0 vdd vss cmos_nor2
Xnext1 state0b div_rst next1 vdd vss cmos_nor2
Xstate0 next0 c2 state0 state0b vdd vss cmos_dff
Xstate1 next1 c2 state1 state1b vdd vss cmos_dff

* drive clk1g from the inverted state, three inverters in parallel for its 10 fF
Xdrive0 state1b clk1g vdd vss cmos_inv
Xdrive1 state1b clk1g vdd vss cmos_inv
Xdrive2 state1b clk1g vdd vss cmos_inv

* wire loads
Cw_next0 next0 0 {0.15f*wire_scale*cap_scale}
Cw_next1 next1 0 {0.15f*wire_scale*cap_scale}
Cw_state0 state0 0 {0.15f*wire_scale*cap_scale}
Cw_state0b state0b 0 {0.15f*wire_scale*cap_scale}
Cw_state1 state1 0 {0.15f*wire_scale*cap_scale}
Cw_state1b state1b 0 {0.15f*wire_scale*cap_scale}

.ends divider
