* aligner

.subckt aligner d0 e0 d1 e1 d2 e2 d3 e3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd vss

* retime phases 0 to 3 on c6 of the same cycle
Xd0a d0 c6 d0a d0ab vdd vss cmos_dff
Xe0a e0 c6 e0a e0ab vdd vss cmos_dff
Xd1a d1 c6 d1a d1ab vdd vss cmos_dff
Xe1a e1 c6 e1a e1ab vdd vss cmos_dff

* move them to c2 of the next cycle
Xd0b d0a c2 ad0 d0bb vdd vss cmos_dff
Xe0b e0a c2 ae0 e0bb vdd vss cmos_dff
Xd1b d1a c2 ad1 d1bb vdd vss cmos_dff
Xe1b e1a c2 ae1 e1bb vdd vss cmos_dff

* retime phases 4 to 7 on the same c2 edge
Xd2b d2 c2 ad2 d2bb vdd vss cmos_dff
Xe2b e2 c2 ae2 e2bb vdd vss cmos_dff
Xd3b d3 c2 ad3 d3bb vdd vss cmos_dff
Xe3b e3 c2 ae3 e3bb vdd vss cmos_dff

* wire loads
Cw_d0a d0a 0 {0.15f*wire_scale*cap_scale}
Cw_e0a e0a 0 {0.15f*wire_scale*cap_scale}
Cw_d1a d1a 0 {0.15f*wire_scale*cap_scale}
Cw_e1a e1a 0 {0.15f*wire_scale*cap_scale}
Cw_d0ab d0ab 0 {0.15f*wire_scale*cap_scale}
Cw_e0ab e0ab 0 {0.15f*wire_scale*cap_scale}
Cw_d1ab d1ab 0 {0.15f*wire_scale*cap_scale}
Cw_e1ab e1ab 0 {0.15f*wire_scale*cap_scale}
Cw_d0bb d0bb 0 {0.15f*wire_scale*cap_scale}
Cw_e0bb e0bb 0 {0.15f*wire_scale*cap_scale}
Cw_d1bb d1bb 0 {0.15f*wire_scale*cap_scale}
Cw_e1bb e1bb 0 {0.15f*wire_scale*cap_scale}
Cw_d2bb d2bb 0 {0.15f*wire_scale*cap_scale}
Cw_e2bb e2bb 0 {0.15f*wire_scale*cap_scale}
Cw_d3bb d3bb 0 {0.15f*wire_scale*cap_scale}
Cw_e3bb e3bb 0 {0.15f*wire_scale*cap_scale}

.ends aligner
