* revolvingphase ring oscillator, four differential stages

.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vb_ring vdd vss

* stage k drives ph(k+1) and its complement; the last stage crosses back to ph0
Xstage0 ph0 ph4 ph1 ph5 band0 band1 band2 vtail vbp cm vdd vss ring_stage
Xstage1 ph1 ph5 ph2 ph6 band0 band1 band2 vtail vbp cm vdd vss ring_stage
Xstage2 ph2 ph6 ph3 ph7 band0 band1 band2 vtail vbp cm vdd vss ring_stage
Xstage3 ph3 ph7 ph4 ph0 band0 band1 band2 vtail vbp cm vdd vss ring_stage

* load gate from the replica, tails from the common-mode loop, proportional units on the load gate
Xreplica sink cm vbp vtail up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss ring_replica

* DAC current through the replica load
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vb_ring sink vdd vss ring_dac

* wire loads of the inner nets
Cw_vtail vtail 0 {0.15f*wire_scale*cap_scale}
Cw_vbp vbp 0 {0.15f*wire_scale*cap_scale}
Cw_cm cm 0 {0.15f*wire_scale*cap_scale}
Cw_sink sink 0 {0.15f*wire_scale*cap_scale}

* Each phase runs only to its clock buffer beside the ring; the route to the samplers starts at
* the buffer and carries the global 5 fF estimate there.
Cw_ph0 ph0 0 {1f*wire_scale*cap_scale}
Cw_ph1 ph1 0 {1f*wire_scale*cap_scale}
Cw_ph2 ph2 0 {1f*wire_scale*cap_scale}
Cw_ph3 ph3 0 {1f*wire_scale*cap_scale}
Cw_ph4 ph4 0 {1f*wire_scale*cap_scale}
Cw_ph5 ph5 0 {1f*wire_scale*cap_scale}
Cw_ph6 ph6 0 {1f*wire_scale*cap_scale}
Cw_ph7 ph7 0 {1f*wire_scale*cap_scale}
.ends ring
