* CMOS clock from a phase pair

.subckt cmos_clock inp inn out vdd vss

* convert, then drive the back end's clock
* The converter alone is sized for a sampler output. On c2, with its route to the aligner, detector,
* divider and demultiplexers, it peaked at 0.47 V at the ring's top clock on slow transistors. The
* inverters are separate instances, because ngspice ignores m on a subcircuit of these devices.
Xconvert inp inn converted vdd vss cml2cmos
Xbuffer0 converted buffered vdd vss cmos_inv
Xbuffer1 converted buffered vdd vss cmos_inv
Xbuffer2 converted buffered vdd vss cmos_inv
Xdrive0 buffered out vdd vss cmos_inv
Xdrive1 buffered out vdd vss cmos_inv
Xdrive2 buffered out vdd vss cmos_inv
Xdrive3 buffered out vdd vss cmos_inv
Xdrive4 buffered out vdd vss cmos_inv
Xdrive5 buffered out vdd vss cmos_inv
Xdrive6 buffered out vdd vss cmos_inv
Xdrive7 buffered out vdd vss cmos_inv
Xdrive8 buffered out vdd vss cmos_inv
Xdrive9 buffered out vdd vss cmos_inv

* wire loads
Cw_converted converted 0 {0.15f*wire_scale*cap_scale}
Cw_buffered buffered 0 {0.15f*wire_scale*cap_scale}
.ends cmos_clock
