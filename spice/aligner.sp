* aligner

.subckt aligner d0 e0 d1 e1 d2 e2 d3 e3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd vss

* retime phases 0 to 3 on c6, then on c2 of the next cycle
* The c6 flop drives only the next flop's gates, so its dynamic output needs no buffer.
Xd0a d0 c6 d0ab vdd vss cmos_tspc
Xd0b d0ab c2 d0bq d0bqb vdd vss cmos_dff
Xd0o d0bq ad0 vdd vss cmos_inv
Xe0a e0 c6 e0ab vdd vss cmos_tspc
Xe0b e0ab c2 e0bq e0bqb vdd vss cmos_dff
Xe0o e0bq ae0 vdd vss cmos_inv
Xd1a d1 c6 d1ab vdd vss cmos_tspc
Xd1b d1ab c2 d1bq d1bqb vdd vss cmos_dff
Xd1o d1bq ad1 vdd vss cmos_inv
Xe1a e1 c6 e1ab vdd vss cmos_tspc
Xe1b e1ab c2 e1bq e1bqb vdd vss cmos_dff
Xe1o e1bq ae1 vdd vss cmos_inv

* retime phases 4 to 7 on the same c2 edge
Xd2b d2 c2 ad2 d2bqb vdd vss cmos_dff
Xe2b e2 c2 ae2 e2bqb vdd vss cmos_dff
Xd3b d3 c2 ad3 d3bqb vdd vss cmos_dff
Xe3b e3 c2 ae3 e3bqb vdd vss cmos_dff

* wire loads
Cw_d0ab d0ab 0 {0.15f*wire_scale*cap_scale}
Cw_d0bq d0bq 0 {0.15f*wire_scale*cap_scale}
Cw_d0bqb d0bqb 0 {0.15f*wire_scale*cap_scale}
Cw_e0ab e0ab 0 {0.15f*wire_scale*cap_scale}
Cw_e0bq e0bq 0 {0.15f*wire_scale*cap_scale}
Cw_e0bqb e0bqb 0 {0.15f*wire_scale*cap_scale}
Cw_d1ab d1ab 0 {0.15f*wire_scale*cap_scale}
Cw_d1bq d1bq 0 {0.15f*wire_scale*cap_scale}
Cw_d1bqb d1bqb 0 {0.15f*wire_scale*cap_scale}
Cw_e1ab e1ab 0 {0.15f*wire_scale*cap_scale}
Cw_e1bq e1bq 0 {0.15f*wire_scale*cap_scale}
Cw_e1bqb e1bqb 0 {0.15f*wire_scale*cap_scale}
Cw_d2bqb d2bqb 0 {0.15f*wire_scale*cap_scale}
Cw_e2bqb e2bqb 0 {0.15f*wire_scale*cap_scale}
Cw_d3bqb d3bqb 0 {0.15f*wire_scale*cap_scale}
Cw_e3bqb e3bqb 0 {0.15f*wire_scale*cap_scale}

.ends aligner
