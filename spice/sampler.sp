* sampler: master-slave CML latch, trim DAC and CML-to-CMOS converter
* The master holds from the rising edge of ckp - ckn, so its clock inputs are crossed.
* The trim DAC steers its current into the master's outputs while the master tracks, so its clocks are
* crossed like the master's.

.subckt sampler dp dn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vb_latch vdd vss
Xmaster dp dn ckn ckp master_p master_n vb_latch vdd vss cml_latch
* The slave's hold gate sits 0.24 vdd above its track gate, against the master's 0.142 vdd, so that it is
* shut when the master opens at the falling crossing. At 0.2 vdd it lost decisions on ss transistors with
* fast passives. A held slave has several operating points, so a deck with many samplers must solve its
* operating point with the slaves open, as the offset bench does.
Xslave master_p master_n ckp ckn slave_p slave_n vb_latch vdd vss cml_latch hold_skew=0.24
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 master_p master_n ckn ckp vb_latch vdd vss trim_dac
Xconvert slave_p slave_n q vdd vss cml2cmos

* wire loads; the output carries its route to the aligner from the floorplan
Cw_master_p master_p 0 {0.15f*wire_scale*cap_scale}
Cw_master_n master_n 0 {0.15f*wire_scale*cap_scale}
Cw_slave_p slave_p 0 {0.15f*wire_scale*cap_scale}
Cw_slave_n slave_n 0 {0.15f*wire_scale*cap_scale}
Cw_q q 0 {2.5f*wire_scale*cap_scale}
.ends
