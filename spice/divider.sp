* divide by four

.subckt divider c2 div_rst clk1g vdd vss

* count in Johnson code, reset synchronously to both states high (clk1g low)
Xnext0 state1 div_rst next0 vdd vss cmos_nor2
Xnext1 state0b div_rst next1 vdd vss cmos_nor2
Xstate0 next0 c2 state0 vdd vss cmos_tspc
Xstate1 next1 c2 state1 vdd vss cmos_tspc
Xinvert0 state0 state0b vdd vss cmos_inv

* drive clk1g, three inverters in parallel for its 10 fF
Xdrive state1 clk1g vdd vss cmos_inv m=3

* wire loads
Cw_next0 next0 0 {0.15f*wire_scale*cap_scale}
Cw_next1 next1 0 {0.15f*wire_scale*cap_scale}
Cw_state0 state0 0 {0.15f*wire_scale*cap_scale}
Cw_state1 state1 0 {0.15f*wire_scale*cap_scale}
Cw_state0b state0b 0 {0.15f*wire_scale*cap_scale}

.ends divider
