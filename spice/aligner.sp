* aligner

.subckt aligner d0 e0 d1 e1 d2 e2 d3 e3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd vss

* retime phases 0 to 3 on c6, then on c2 of the next cycle, and drive each with two inverters
* The c6 flop drives only the next flop's gates, so its dynamic output needs no buffer. Each aligned
* stream runs to the phase detector and the demultiplexers. With that route doubled, a single 2-fin
* output left the phase detector 20 ps short of its setup at ss_hot.
Xd0a d0 c6 d0ab vdd vss cmos_tspc
Xd0b d0ab c2 d0bq d0bqb vdd vss cmos_dff
Xd0o0 d0bq ad0 vdd vss cmos_inv
Xd0o1 d0bq ad0 vdd vss cmos_inv
Xe0a e0 c6 e0ab vdd vss cmos_tspc
Xe0b e0ab c2 e0bq e0bqb vdd vss cmos_dff
Xe0o0 e0bq ae0 vdd vss cmos_inv
Xe0o1 e0bq ae0 vdd vss cmos_inv
Xd1a d1 c6 d1ab vdd vss cmos_tspc
Xd1b d1ab c2 d1bq d1bqb vdd vss cmos_dff
Xd1o0 d1bq ad1 vdd vss cmos_inv
Xd1o1 d1bq ad1 vdd vss cmos_inv
Xe1a e1 c6 e1ab vdd vss cmos_tspc
Xe1b e1ab c2 e1bq e1bqb vdd vss cmos_dff
Xe1o0 e1bq ae1 vdd vss cmos_inv
Xe1o1 e1bq ae1 vdd vss cmos_inv

* retime phases 4 to 7 on the same c2 edge, and drive each from the flop's inverted output
Xd2b d2 c2 d2bq d2bqb vdd vss cmos_dff
Xe2b e2 c2 e2bq e2bqb vdd vss cmos_dff
Xd3b d3 c2 d3bq d3bqb vdd vss cmos_dff
Xe3b e3 c2 e3bq e3bqb vdd vss cmos_dff
Xd2o0 d2bqb ad2 vdd vss cmos_inv
Xd2o1 d2bqb ad2 vdd vss cmos_inv
Xe2o0 e2bqb ae2 vdd vss cmos_inv
Xe2o1 e2bqb ae2 vdd vss cmos_inv
Xd3o0 d3bqb ad3 vdd vss cmos_inv
Xd3o1 d3bqb ad3 vdd vss cmos_inv
Xe3o0 e3bqb ae3 vdd vss cmos_inv
Xe3o1 e3bqb ae3 vdd vss cmos_inv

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
Cw_d2bq d2bq 0 {0.15f*wire_scale*cap_scale}
Cw_e2bq e2bq 0 {0.15f*wire_scale*cap_scale}
Cw_d3bq d3bq 0 {0.15f*wire_scale*cap_scale}
Cw_e3bq e3bq 0 {0.15f*wire_scale*cap_scale}

.ends aligner
