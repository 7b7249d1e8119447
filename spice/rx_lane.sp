* revolvingphase receiver lane

* The supply ports are not named vdd and vss. In a subcircuit or instance of more than 100 ports, ngspice's
* numparam turns a node named like a .param (the corner header's vdd) into the expression {vdd}.

.subckt rx_lane rxp rxn iref peak0 peak1 band0 band1 band2
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6
+ trim_e0_0 trim_e0_1 trim_e0_2 trim_e0_3 trim_e0_4 trim_e0_5 trim_e0_6
+ trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5 trim_d1_6
+ trim_e1_0 trim_e1_1 trim_e1_2 trim_e1_3 trim_e1_4 trim_e1_5 trim_e1_6
+ trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d2_5 trim_d2_6
+ trim_e2_0 trim_e2_1 trim_e2_2 trim_e2_3 trim_e2_4 trim_e2_5 trim_e2_6
+ trim_d3_0 trim_d3_1 trim_d3_2 trim_d3_3 trim_d3_4 trim_d3_5 trim_d3_6
+ trim_e3_0 trim_e3_1 trim_e3_2 trim_e3_3 trim_e3_4 trim_e3_5 trim_e3_6
+ prop_en div_rst
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ clk1g vdd_lane vss_lane

* bias
Xbias iref vb_ctle vb_latch vb_ring vdd_lane vss_lane bias

* termination and two CTLE stages
Xfront rxp rxn sp sn vb_ctle peak0 peak1 vdd_lane vss_lane front_end

* eight phases at 4 GHz
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vb_ring vdd_lane vss_lane ring

* one CML buffer for each phase pair; the ring drives nothing else
Xclock ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vb_latch vdd_lane vss_lane clock_path

* data samplers on even phases, edge samplers on odd phases
Xd0 sp sn ck0 ck4 trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 qd0 vb_latch vdd_lane vss_lane sampler
Xe0 sp sn ck1 ck5 trim_e0_0 trim_e0_1 trim_e0_2 trim_e0_3 trim_e0_4 trim_e0_5 trim_e0_6 qe0 vb_latch vdd_lane vss_lane sampler
Xd1 sp sn ck2 ck6 trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5 trim_d1_6 qd1 vb_latch vdd_lane vss_lane sampler
Xe1 sp sn ck3 ck7 trim_e1_0 trim_e1_1 trim_e1_2 trim_e1_3 trim_e1_4 trim_e1_5 trim_e1_6 qe1 vb_latch vdd_lane vss_lane sampler
Xd2 sp sn ck4 ck0 trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d2_5 trim_d2_6 qd2 vb_latch vdd_lane vss_lane sampler
Xe2 sp sn ck5 ck1 trim_e2_0 trim_e2_1 trim_e2_2 trim_e2_3 trim_e2_4 trim_e2_5 trim_e2_6 qe2 vb_latch vdd_lane vss_lane sampler
Xd3 sp sn ck6 ck2 trim_d3_0 trim_d3_1 trim_d3_2 trim_d3_3 trim_d3_4 trim_d3_5 trim_d3_6 qd3 vb_latch vdd_lane vss_lane sampler
Xe3 sp sn ck7 ck3 trim_e3_0 trim_e3_1 trim_e3_2 trim_e3_3 trim_e3_4 trim_e3_5 trim_e3_6 qe3 vb_latch vdd_lane vss_lane sampler

* clock converters, equal load on every buffer; only the ones on phi2 and phi6 are used
Xclock0 ck0 ck4 cdummy0 vdd_lane vss_lane cml2cmos
Xclock1 ck1 ck5 cdummy1 vdd_lane vss_lane cml2cmos
Xclock2 ck2 ck6 c2 vdd_lane vss_lane cmos_clock
Xclock3 ck3 ck7 cdummy3 vdd_lane vss_lane cml2cmos
Xclock4 ck4 ck0 cdummy4 vdd_lane vss_lane cml2cmos
Xclock5 ck5 ck1 cdummy5 vdd_lane vss_lane cml2cmos
Xclock6 ck6 ck2 c6 vdd_lane vss_lane cmos_clock
Xclock7 ck7 ck3 cdummy7 vdd_lane vss_lane cml2cmos

* retime onto phi2
Xalign qd0 qe0 qd1 qe1 qd2 qe2 qd3 qe3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd_lane vss_lane aligner

* proportional path
Xpd ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 prop_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd_lane vss_lane alexander_pd

* divide by four and demultiplex
Xdivider c2 div_rst clk1g vdd_lane vss_lane divider
Xdemux ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 clk1g
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 vdd_lane vss_lane demux

* local wire load on nets of this level
Cw_vb_ctle vb_ctle 0 {0.15f*wire_scale*cap_scale}
Cw_vb_latch vb_latch 0 {0.15f*wire_scale*cap_scale}
Cw_vb_ring vb_ring 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy0 cdummy0 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy1 cdummy1 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy3 cdummy3 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy4 cdummy4 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy5 cdummy5 0 {0.15f*wire_scale*cap_scale}
Cw_cdummy7 cdummy7 0 {0.15f*wire_scale*cap_scale}

* routes between the blocks, from the floorplan
Cw_c2 c2 0 {3.5f*wire_scale*cap_scale}
Cw_c6 c6 0 {2.5f*wire_scale*cap_scale}
Cw_ad0 ad0 0 {2f*wire_scale*cap_scale}
Cw_ae0 ae0 0 {2f*wire_scale*cap_scale}
Cw_ad1 ad1 0 {2f*wire_scale*cap_scale}
Cw_ae1 ae1 0 {2f*wire_scale*cap_scale}
Cw_ad2 ad2 0 {2f*wire_scale*cap_scale}
Cw_ae2 ae2 0 {2f*wire_scale*cap_scale}
Cw_ad3 ad3 0 {2f*wire_scale*cap_scale}
Cw_ae3 ae3 0 {2f*wire_scale*cap_scale}
Cw_up0 up0 0 {3f*wire_scale*cap_scale}
Cw_up1 up1 0 {3f*wire_scale*cap_scale}
Cw_up2 up2 0 {3f*wire_scale*cap_scale}
Cw_up3 up3 0 {3f*wire_scale*cap_scale}
Cw_dn0 dn0 0 {3f*wire_scale*cap_scale}
Cw_dn1 dn1 0 {3f*wire_scale*cap_scale}
Cw_dn2 dn2 0 {3f*wire_scale*cap_scale}
Cw_dn3 dn3 0 {3f*wire_scale*cap_scale}

* The sampler inputs (sp, sn), buffered clocks, sampler outputs, clk1g and the words carry their global
* estimates inside front_end, clock_path, sampler, divider and demux.
.ends rx_lane
