* revolvingphase clock path, four CML buffers between the ring and the samplers

.subckt clock_path ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vb_latch vdd vss

* buffer k takes the phase pair (k, k+4), so every phase sees one input gate
Xbuffer0 ph0 ph4 ck0 ck4 vb_latch vdd vss clock_buffer
Xbuffer1 ph1 ph5 ck1 ck5 vb_latch vdd vss clock_buffer
Xbuffer2 ph2 ph6 ck2 ck6 vb_latch vdd vss clock_buffer
Xbuffer3 ph3 ph7 ck3 ck7 vb_latch vdd vss clock_buffer

* global estimate of the route to the samplers
Cw_ck0 ck0 0 {5f*wire_scale*cap_scale}
Cw_ck1 ck1 0 {5f*wire_scale*cap_scale}
Cw_ck2 ck2 0 {5f*wire_scale*cap_scale}
Cw_ck3 ck3 0 {5f*wire_scale*cap_scale}
Cw_ck4 ck4 0 {5f*wire_scale*cap_scale}
Cw_ck5 ck5 0 {5f*wire_scale*cap_scale}
Cw_ck6 ck6 0 {5f*wire_scale*cap_scale}
Cw_ck7 ck7 0 {5f*wire_scale*cap_scale}
.ends clock_path
