* 1:4 demultiplexers

.subckt demux ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 clk1g data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 vdd vss

* raise the load enable in the c2 cycle before clk1g rises
* The output registers stay on c2 and load through a mux, so that no register is clocked by clk1g,
* which lags c2 by the divider's own delay and would race the shift registers.
Xlate clk1g c2 late lateb vdd vss cmos_dff
Xload clk1g late load vdd vss cmos_nor2

* buffer the enable for the 32 muxes
Xloadb0 load loadb vdd vss cmos_inv
Xloadb1 load loadb vdd vss cmos_inv
Xselect0 loadb select vdd vss cmos_inv
Xselect1 loadb select vdd vss cmos_inv
Xselect2 loadb select vdd vss cmos_inv
Xselect3 loadb select vdd vss cmos_inv

* ad0: shift on c2, load all four on the enable
Xshift0_ad0 ad0 c2 ad0_s0 ad0_s0b vdd vss cmos_dff
Xshift1_ad0 ad0_s0 c2 ad0_s1 ad0_s1b vdd vss cmos_dff
Xshift2_ad0 ad0_s1 c2 ad0_s2 ad0_s2b vdd vss cmos_dff
Xpick0_ad0 data0 ad0_s2 select ad0_m0 vdd vss cmos_mux2
Xhold0_ad0 ad0_m0 c2 data0 ad0_h0b vdd vss cmos_dff
Xpick1_ad0 data4 ad0_s1 select ad0_m1 vdd vss cmos_mux2
Xhold1_ad0 ad0_m1 c2 data4 ad0_h1b vdd vss cmos_dff
Xpick2_ad0 data8 ad0_s0 select ad0_m2 vdd vss cmos_mux2
Xhold2_ad0 ad0_m2 c2 data8 ad0_h2b vdd vss cmos_dff
Xpick3_ad0 data12 ad0 select ad0_m3 vdd vss cmos_mux2
Xhold3_ad0 ad0_m3 c2 data12 ad0_h3b vdd vss cmos_dff

* ae0: shift on c2, load all four on the enable
Xshift0_ae0 ae0 c2 ae0_s0 ae0_s0b vdd vss cmos_dff
Xshift1_ae0 ae0_s0 c2 ae0_s1 ae0_s1b vdd vss cmos_dff
Xshift2_ae0 ae0_s1 c2 ae0_s2 ae0_s2b vdd vss cmos_dff
Xpick0_ae0 edge0 ae0_s2 select ae0_m0 vdd vss cmos_mux2
Xhold0_ae0 ae0_m0 c2 edge0 ae0_h0b vdd vss cmos_dff
Xpick1_ae0 edge4 ae0_s1 select ae0_m1 vdd vss cmos_mux2
Xhold1_ae0 ae0_m1 c2 edge4 ae0_h1b vdd vss cmos_dff
Xpick2_ae0 edge8 ae0_s0 select ae0_m2 vdd vss cmos_mux2
Xhold2_ae0 ae0_m2 c2 edge8 ae0_h2b vdd vss cmos_dff
Xpick3_ae0 edge12 ae0 select ae0_m3 vdd vss cmos_mux2
Xhold3_ae0 ae0_m3 c2 edge12 ae0_h3b vdd vss cmos_dff

* ad1: shift on c2, load all four on the enable
Xshift0_ad1 ad1 c2 ad1_s0 ad1_s0b vdd vss cmos_dff
Xshift1_ad1 ad1_s0 c2 ad1_s1 ad1_s1b vdd vss cmos_dff
Xshift2_ad1 ad1_s1 c2 ad1_s2 ad1_s2b vdd vss cmos_dff
Xpick0_ad1 data1 ad1_s2 select ad1_m0 vdd vss cmos_mux2
Xhold0_ad1 ad1_m0 c2 data1 ad1_h0b vdd vss cmos_dff
Xpick1_ad1 data5 ad1_s1 select ad1_m1 vdd vss cmos_mux2
Xhold1_ad1 ad1_m1 c2 data5 ad1_h1b vdd vss cmos_dff
Xpick2_ad1 data9 ad1_s0 select ad1_m2 vdd vss cmos_mux2
Xhold2_ad1 ad1_m2 c2 data9 ad1_h2b vdd vss cmos_dff
Xpick3_ad1 data13 ad1 select ad1_m3 vdd vss cmos_mux2
Xhold3_ad1 ad1_m3 c2 data13 ad1_h3b vdd vss cmos_dff

* ae1: shift on c2, load all four on the enable
Xshift0_ae1 ae1 c2 ae1_s0 ae1_s0b vdd vss cmos_dff
Xshift1_ae1 ae1_s0 c2 ae1_s1 ae1_s1b vdd vss cmos_dff
Xshift2_ae1 ae1_s1 c2 ae1_s2 ae1_s2b vdd vss cmos_dff
Xpick0_ae1 edge1 ae1_s2 select ae1_m0 vdd vss cmos_mux2
Xhold0_ae1 ae1_m0 c2 edge1 ae1_h0b vdd vss cmos_dff
Xpick1_ae1 edge5 ae1_s1 select ae1_m1 vdd vss cmos_mux2
Xhold1_ae1 ae1_m1 c2 edge5 ae1_h1b vdd vss cmos_dff
Xpick2_ae1 edge9 ae1_s0 select ae1_m2 vdd vss cmos_mux2
Xhold2_ae1 ae1_m2 c2 edge9 ae1_h2b vdd vss cmos_dff
Xpick3_ae1 edge13 ae1 select ae1_m3 vdd vss cmos_mux2
Xhold3_ae1 ae1_m3 c2 edge13 ae1_h3b vdd vss cmos_dff

* ad2: shift on c2, load all four on the enable
Xshift0_ad2 ad2 c2 ad2_s0 ad2_s0b vdd vss cmos_dff
Xshift1_ad2 ad2_s0 c2 ad2_s1 ad2_s1b vdd vss cmos_dff
Xshift2_ad2 ad2_s1 c2 ad2_s2 ad2_s2b vdd vss cmos_dff
Xpick0_ad2 data2 ad2_s2 select ad2_m0 vdd vss cmos_mux2
Xhold0_ad2 ad2_m0 c2 data2 ad2_h0b vdd vss cmos_dff
Xpick1_ad2 data6 ad2_s1 select ad2_m1 vdd vss cmos_mux2
Xhold1_ad2 ad2_m1 c2 data6 ad2_h1b vdd vss cmos_dff
Xpick2_ad2 data10 ad2_s0 select ad2_m2 vdd vss cmos_mux2
Xhold2_ad2 ad2_m2 c2 data10 ad2_h2b vdd vss cmos_dff
Xpick3_ad2 data14 ad2 select ad2_m3 vdd vss cmos_mux2
Xhold3_ad2 ad2_m3 c2 data14 ad2_h3b vdd vss cmos_dff

* ae2: shift on c2, load all four on the enable
Xshift0_ae2 ae2 c2 ae2_s0 ae2_s0b vdd vss cmos_dff
Xshift1_ae2 ae2_s0 c2 ae2_s1 ae2_s1b vdd vss cmos_dff
Xshift2_ae2 ae2_s1 c2 ae2_s2 ae2_s2b vdd vss cmos_dff
Xpick0_ae2 edge2 ae2_s2 select ae2_m0 vdd vss cmos_mux2
Xhold0_ae2 ae2_m0 c2 edge2 ae2_h0b vdd vss cmos_dff
Xpick1_ae2 edge6 ae2_s1 select ae2_m1 vdd vss cmos_mux2
Xhold1_ae2 ae2_m1 c2 edge6 ae2_h1b vdd vss cmos_dff
Xpick2_ae2 edge10 ae2_s0 select ae2_m2 vdd vss cmos_mux2
Xhold2_ae2 ae2_m2 c2 edge10 ae2_h2b vdd vss cmos_dff
Xpick3_ae2 edge14 ae2 select ae2_m3 vdd vss cmos_mux2
Xhold3_ae2 ae2_m3 c2 edge14 ae2_h3b vdd vss cmos_dff

* ad3: shift on c2, load all four on the enable
Xshift0_ad3 ad3 c2 ad3_s0 ad3_s0b vdd vss cmos_dff
Xshift1_ad3 ad3_s0 c2 ad3_s1 ad3_s1b vdd vss cmos_dff
Xshift2_ad3 ad3_s1 c2 ad3_s2 ad3_s2b vdd vss cmos_dff
Xpick0_ad3 data3 ad3_s2 select ad3_m0 vdd vss cmos_mux2
Xhold0_ad3 ad3_m0 c2 data3 ad3_h0b vdd vss cmos_dff
Xpick1_ad3 data7 ad3_s1 select ad3_m1 vdd vss cmos_mux2
Xhold1_ad3 ad3_m1 c2 data7 ad3_h1b vdd vss cmos_dff
Xpick2_ad3 data11 ad3_s0 select ad3_m2 vdd vss cmos_mux2
Xhold2_ad3 ad3_m2 c2 data11 ad3_h2b vdd vss cmos_dff
Xpick3_ad3 data15 ad3 select ad3_m3 vdd vss cmos_mux2
Xhold3_ad3 ad3_m3 c2 data15 ad3_h3b vdd vss cmos_dff

* ae3: shift on c2, load all four on the enable
Xshift0_ae3 ae3 c2 ae3_s0 ae3_s0b vdd vss cmos_dff
Xshift1_ae3 ae3_s0 c2 ae3_s1 ae3_s1b vdd vss cmos_dff
Xshift2_ae3 ae3_s1 c2 ae3_s2 ae3_s2b vdd vss cmos_dff
Xpick0_ae3 edge3 ae3_s2 select ae3_m0 vdd vss cmos_mux2
Xhold0_ae3 ae3_m0 c2 edge3 ae3_h0b vdd vss cmos_dff
Xpick1_ae3 edge7 ae3_s1 select ae3_m1 vdd vss cmos_mux2
Xhold1_ae3 ae3_m1 c2 edge7 ae3_h1b vdd vss cmos_dff
Xpick2_ae3 edge11 ae3_s0 select ae3_m2 vdd vss cmos_mux2
Xhold2_ae3 ae3_m2 c2 edge11 ae3_h2b vdd vss cmos_dff
Xpick3_ae3 edge15 ae3 select ae3_m3 vdd vss cmos_mux2
Xhold3_ae3 ae3_m3 c2 edge15 ae3_h3b vdd vss cmos_dff

* wire loads
Cw_late late 0 {0.15f*wire_scale*cap_scale}
Cw_lateb lateb 0 {0.15f*wire_scale*cap_scale}
Cw_load load 0 {0.15f*wire_scale*cap_scale}
Cw_loadb loadb 0 {0.15f*wire_scale*cap_scale}
Cw_select select 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s0 ad0_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s1 ad0_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s2 ad0_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s0b ad0_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s1b ad0_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_s2b ad0_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_m0 ad0_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_h0b ad0_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_m1 ad0_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_h1b ad0_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_m2 ad0_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_h2b ad0_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_m3 ad0_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ad0_h3b ad0_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s0 ae0_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s1 ae0_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s2 ae0_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s0b ae0_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s1b ae0_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_s2b ae0_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_m0 ae0_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_h0b ae0_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_m1 ae0_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_h1b ae0_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_m2 ae0_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_h2b ae0_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_m3 ae0_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ae0_h3b ae0_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s0 ad1_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s1 ad1_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s2 ad1_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s0b ad1_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s1b ad1_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_s2b ad1_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_m0 ad1_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_h0b ad1_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_m1 ad1_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_h1b ad1_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_m2 ad1_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_h2b ad1_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_m3 ad1_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ad1_h3b ad1_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s0 ae1_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s1 ae1_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s2 ae1_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s0b ae1_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s1b ae1_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_s2b ae1_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_m0 ae1_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_h0b ae1_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_m1 ae1_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_h1b ae1_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_m2 ae1_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_h2b ae1_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_m3 ae1_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ae1_h3b ae1_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s0 ad2_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s1 ad2_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s2 ad2_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s0b ad2_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s1b ad2_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_s2b ad2_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_m0 ad2_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_h0b ad2_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_m1 ad2_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_h1b ad2_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_m2 ad2_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_h2b ad2_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_m3 ad2_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ad2_h3b ad2_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s0 ae2_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s1 ae2_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s2 ae2_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s0b ae2_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s1b ae2_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_s2b ae2_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_m0 ae2_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_h0b ae2_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_m1 ae2_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_h1b ae2_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_m2 ae2_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_h2b ae2_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_m3 ae2_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ae2_h3b ae2_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s0 ad3_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s1 ad3_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s2 ad3_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s0b ad3_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s1b ad3_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_s2b ad3_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_m0 ad3_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_h0b ad3_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_m1 ad3_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_h1b ad3_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_m2 ad3_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_h2b ad3_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_m3 ad3_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ad3_h3b ad3_h3b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s0 ae3_s0 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s1 ae3_s1 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s2 ae3_s2 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s0b ae3_s0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s1b ae3_s1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_s2b ae3_s2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_m0 ae3_m0 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_h0b ae3_h0b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_m1 ae3_m1 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_h1b ae3_h1b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_m2 ae3_m2 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_h2b ae3_h2b 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_m3 ae3_m3 0 {0.15f*wire_scale*cap_scale}
Cw_ae3_h3b ae3_h3b 0 {0.15f*wire_scale*cap_scale}

.ends demux
