v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=sink}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=cm}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vtail}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=up0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=up1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=up2}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=up3}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=dn0}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=dn1}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=dn2}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=dn3}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {Replica load and the ring's two bias loops.} -400 -640 0 0 0.2 0.2 {}
T {The DAC current flows through four stage loads in parallel (sink), and the replica amplifier sets} -400 -610 0 0 0.2 0.2 {}
T {their gate so the drop is 3/7 vdd. The stages' loads take that gate through Rspread, so the} -400 -580 0 0 0.2 0.2 {}
T {proportional units can move it at once while the replica amplifier sees none of it.} -400 -550 0 0 0.2 0.2 {}
T {The common-mode amplifier sets the stage tails so the ring's common mode is vdd less half the swing.} -400 -520 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=Nreplica0 model=pmos_slvt nfin=96 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=replica0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp_replica}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {replica load stack: four stage loads in parallel, 96 fins} 60 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=Nreplica1 model=pmos_slvt nfin=96 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=replica1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp_replica}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=replica0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {replica load stack: middle device} 460 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 0 0 0 {name=Nreplica2 model=pmos_slvt nfin=192 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=sink}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp_replica}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=replica1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {replica load stack: output device} 860 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=Rreplica value="\{1.55k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=sink}
T {fixed load: 6.2k over four} 1260 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=Rswing_top value="\{30k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=swing_low}
T {swing target: low level at 4/7 vdd, 3/7 vdd of swing} 1660 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 0 0 0 {name=Rswing_bottom value="\{40k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=swing_low}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
T {swing target: 10 uA} 2060 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 0 160 0 0 {name=Rcommon_top value="\{15k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 0 190 0 0 {name=l20 lab=cm_target}
T {common-mode target: 11/14 vdd, a divider of its own so the} 60 110 0 0 0.2 0.2 {}
C {devices/res.sym} 400 160 0 0 {name=Rcommon_bottom value="\{55k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l21 lab=cm_target}
C {devices/lab_pin.sym} 400 190 0 0 {name=l22 lab=vss}
T {common-mode amplifier's kick-back never reaches the swing target} 460 110 0 0 0.2 0.2 {}
C {devices/res.sym} 800 160 0 0 {name=Rbias_replica value="\{10k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 800 190 0 0 {name=l24 lab=bias_replica}
T {amplifier bias: about 40 uA} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 160 0 0 {name=Nbias_replica model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l25 lab=bias_replica}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l26 lab=bias_replica}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l28 lab=vss}
T {amplifier bias diode} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 160 0 0 {name=Ntail_replica model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l29 lab=common_replica}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l30 lab=bias_replica}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l32 lab=vss}
T {first stage tail, equal to the bias} 1660 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 160 0 0 {name=Nsense_replica model=nmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l33 lab=first_replica}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l34 lab=sink}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l35 lab=common_replica}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l36 lab=vss}
T {input: 1600 fins, 0.7 mV of offset is 0.25 % of the swing} 2060 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nswing_replica model=nmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l37 lab=mirror_replica}
C {devices/lab_pin.sym} -20 320 0 0 {name=l38 lab=swing_low}
C {devices/lab_pin.sym} 20 350 0 0 {name=l39 lab=common_replica}
C {devices/lab_pin.sym} 20 320 0 0 {name=l40 lab=vss}
T {input: 1600 fins, matched} 60 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 320 0 0 {name=Nmirror_replica model=pmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l41 lab=mirror_replica}
C {devices/lab_pin.sym} 380 320 0 0 {name=l42 lab=mirror_replica}
C {devices/lab_pin.sym} 420 350 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l44 lab=vdd}
T {mirror: 800 fins, lvt to keep hot leakage small} 460 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 320 0 0 {name=Nload_replica model=pmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 820 290 0 0 {name=l45 lab=first_replica}
C {devices/lab_pin.sym} 780 320 0 0 {name=l46 lab=mirror_replica}
C {devices/lab_pin.sym} 820 350 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l48 lab=vdd}
T {mirror: 800 fins} 860 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 320 0 0 {name=Ndrive_replica model=pmos_lvt nfin=6400 l=21n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l49 lab=vbp_replica}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l50 lab=first_replica}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l52 lab=vdd}
T {second stage: density of the mirror at four times the tail current, no systematic offset} 1260 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 320 0 0 {name=Nsink_replica model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l53 lab=vbp_replica}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l54 lab=bias_replica}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l56 lab=vss}
T {second stage sink: four times the tail} 1660 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 320 0 0 {name=Ccompensate_replica value="\{4p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l57 lab=vbp_replica}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l58 lab=first_replica}
T {Miller capacitor: 4 pF against the hold capacitor} 2060 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Chold_replica value="\{2p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l59 lab=vbp_replica}
C {devices/lab_pin.sym} 0 510 0 0 {name=l60 lab=vdd}
T {hold capacitor: 2 pF takes the stage loads' kick-back while the ring starts} 60 430 0 0 0.2 0.2 {}
C {devices/res.sym} 400 480 0 0 {name=Rspread value="\{500*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 450 0 0 {name=l61 lab=vbp_replica}
C {devices/lab_pin.sym} 400 510 0 0 {name=l62 lab=vbp}
T {gate feed: 500 ohm, 50 ps against the load gates and 1 ns against the hold capacitor} 460 430 0 0 0.2 0.2 {}
C {devices/res.sym} 800 480 0 0 {name=Rtail_common value="\{10k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l63 lab=common_cm}
C {devices/lab_pin.sym} 800 510 0 0 {name=l64 lab=vss}
T {amplifier tail: about 30 uA} 860 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 480 0 0 {name=Nsense_cm model=nmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l65 lab=mirror_cm}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l66 lab=cm}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l67 lab=common_cm}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l68 lab=vss}
T {input: 800 fins; its offset moves the swing, not the load} 1260 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 480 0 0 {name=Ntarget_cm model=nmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l69 lab=vtail}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l70 lab=cm_target}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l71 lab=common_cm}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l72 lab=vss}
T {input: 800 fins, matched} 1660 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2000 480 0 0 {name=Nmirror_cm model=pmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l73 lab=mirror_cm}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l74 lab=mirror_cm}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l76 lab=vdd}
T {mirror: 800 fins} 2060 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 640 0 0 {name=Nload_cm model=pmos_lvt nfin=800 l=21n}
C {devices/lab_pin.sym} 20 610 0 0 {name=l77 lab=vtail}
C {devices/lab_pin.sym} -20 640 0 0 {name=l78 lab=mirror_cm}
C {devices/lab_pin.sym} 20 670 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l80 lab=vdd}
T {mirror: 800 fins} 60 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 640 0 0 {name=Ccompensate_cm value="\{50f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l81 lab=vtail}
C {devices/lab_pin.sym} 400 670 0 0 {name=l82 lab=vss}
T {output capacitor: 50 fF with the tail gates} 460 590 0 0 0.2 0.2 {}
C {devices/res.sym} 800 640 0 0 {name=Rup0 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 800 670 0 0 {name=l84 lab=up_unit0}
T {up unit: about 0.25 uA pulls the load gate 0.1 mV down, 0.1 % faster} 860 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 640 0 0 {name=Nup0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l85 lab=up_unit0}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l86 lab=up0}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l88 lab=vss}
T {up switch} 1260 590 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 640 0 0 {name=Rdn0 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l90 lab=dn_unit0}
T {dn unit: about 0.25 uA lifts the load gate, 0.1 % slower} 1660 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 640 0 0 {name=Ndn0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l91 lab=dn_unit0}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l92 lab=dn0}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l94 lab=vss}
T {dn switch} 2060 590 0 0 0.2 0.2 {}
C {devices/res.sym} 0 800 0 0 {name=Rup1 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l96 lab=up_unit1}
T {up unit: about 0.25 uA pulls the load gate 0.1 mV down, 0.1 % faster} 60 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 800 0 0 {name=Nup1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 420 770 0 0 {name=l97 lab=up_unit1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l98 lab=up1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l100 lab=vss}
T {up switch} 460 750 0 0 0.2 0.2 {}
C {devices/res.sym} 800 800 0 0 {name=Rdn1 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 800 830 0 0 {name=l102 lab=dn_unit1}
T {dn unit: about 0.25 uA lifts the load gate, 0.1 % slower} 860 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 800 0 0 {name=Ndn1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l103 lab=dn_unit1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l104 lab=dn1}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l105 lab=vbp}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l106 lab=vss}
T {dn switch} 1260 750 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 800 0 0 {name=Rup2 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l107 lab=vbp}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l108 lab=up_unit2}
T {up unit: about 0.25 uA pulls the load gate 0.1 mV down, 0.1 % faster} 1660 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 800 0 0 {name=Nup2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l109 lab=up_unit2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l110 lab=up2}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l112 lab=vss}
T {up switch} 2060 750 0 0 0.2 0.2 {}
C {devices/res.sym} 0 960 0 0 {name=Rdn2 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 0 990 0 0 {name=l114 lab=dn_unit2}
T {dn unit: about 0.25 uA lifts the load gate, 0.1 % slower} 60 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 960 0 0 {name=Ndn2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 420 930 0 0 {name=l115 lab=dn_unit2}
C {devices/lab_pin.sym} 380 960 0 0 {name=l116 lab=dn2}
C {devices/lab_pin.sym} 420 990 0 0 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 420 960 0 0 {name=l118 lab=vss}
T {dn switch} 460 910 0 0 0.2 0.2 {}
C {devices/res.sym} 800 960 0 0 {name=Rup3 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 800 990 0 0 {name=l120 lab=up_unit3}
T {up unit: about 0.25 uA pulls the load gate 0.1 mV down, 0.1 % faster} 860 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 960 0 0 {name=Nup3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l121 lab=up_unit3}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l122 lab=up3}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l124 lab=vss}
T {up switch} 1260 910 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 960 0 0 {name=Rdn3 value="\{1.65Meg*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l126 lab=dn_unit3}
T {dn unit: about 0.25 uA lifts the load gate, 0.1 % slower} 1660 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 960 0 0 {name=Ndn3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l127 lab=dn_unit3}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l128 lab=dn3}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l129 lab=vbp}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l130 lab=vss}
T {dn switch} 2060 910 0 0 0.2 0.2 {}
