v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param hold_skew=0.142308}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=qn}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vb}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
T {CML latch, transparent while ckp - ckn is high, holding while it is low} -400 -600 0 0 0.25 0.25 {}
T {The clock pair sits under the data and cross pairs and is AC coupled onto 0.77 vdd, so the ring's} -400 -570 0 0 0.25 0.25 {}
T {own common mode never sets the stack. The switches run in triode: at ss_cold the data pair's source} -400 -545 0 0 0.25 0.25 {}
T {is near 0.21 V and the tail drain stays at 0.13 V or more. A clock pair in saturation on a 0.29 V} -400 -520 0 0 0.25 0.25 {}
T {bias would leave the tail under 0.1 V. The gate low level, 0.77 vdd less half the clock swing,} -400 -495 0 0 0.25 0.25 {}
T {keeps the off switch shut at ff_cold.} -400 -470 0 0 0.25 0.25 {}
C {devices/res.sym} 0 0 0 0 {name=Rload_p value="\{15k/20*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=qp}
T {load: 750 ohm, 3/7 vdd across it at the replica's current} 120 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=Rload_n value="\{15k/20*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 lab=qn}
T {load: 750 ohm, 3/7 vdd across it at the replica's current} 820 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 0 0 0 {name=Ndata_p model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l5 lab=qn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=dp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l7 lab=data_source}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=vss}
T {data pair: 32 fins slvt, about 6 uA a fin at balance, source near 0.21 V at ss_cold} 1520 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Ndata_n model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l9 lab=qp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l11 lab=data_source}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l12 lab=vss}
T {data pair: 32 fins slvt, about 6 uA a fin at balance, source near 0.21 V at ss_cold} 2220 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Ncross_p model=nmos_slvt nfin=56 l=21n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=qn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=qp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=cross_source}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {cross pair: 56 fins slvt, 3 uA a fin so the off side stays shut at ss_hot} 120 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 200 0 0 {name=Ncross_n model=nmos_slvt nfin=56 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 lab=qp}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=qn}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 lab=cross_source}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
T {cross pair: 56 fins slvt, 3 uA a fin so the off side stays shut at ss_hot} 820 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 200 0 0 {name=Nclock_track model=nmos_lvt nfin=40 l=21n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 lab=data_source}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=clock_track}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 lab=vss}
T {clock switch: 40 fins lvt, in triode, keeps the tail drain near 0.13 V at ss_cold} 1520 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 200 0 0 {name=Nclock_hold model=nmos_lvt nfin=40 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l25 lab=cross_source}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l26 lab=clock_hold}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l28 lab=vss}
T {clock switch: 40 fins lvt, in triode, keeps the tail drain near 0.13 V at ss_cold} 2220 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 400 0 0 {name=Ntail model=nmos_lvt nfin=40 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {tail: 40 fins on vb_latch, 10 uA a fin / res_scale, so the loop keeps gate drive at ss_hot} 120 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 400 0 0 {name=Ccouple_track value="\{20f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 700 370 0 1 {name=l33 lab=ckp}
C {devices/lab_pin.sym} 700 430 0 1 {name=l34 lab=clock_track}
T {clock coupling: 20 fF against about 2 fF of gate, 90 % of the ring swing} 820 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 400 0 0 {name=Ccouple_hold value="\{20f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l35 lab=ckn}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l36 lab=clock_hold}
T {clock coupling: 20 fF against about 2 fF of gate, 90 % of the ring swing} 1520 390 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 400 0 0 {name=Rbias_track value="\{20k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l37 lab=clock_track}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l38 lab=bias_track}
T {gate bias feed: 20k, 0.4 ns with the coupling capacitor, light enough on the ring phase} 2220 390 0 0 0.2 0.2 {}
C {devices/res.sym} 0 600 0 0 {name=Rbias_hold value="\{20k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l39 lab=clock_hold}
C {devices/lab_pin.sym} 0 630 0 1 {name=l40 lab=bias_hold}
T {gate bias feed: 20k, 0.4 ns with the coupling capacitor, light enough on the ring phase} 120 590 0 0 0.2 0.2 {}
C {devices/res.sym} 700 600 0 0 {name=Rdivider_top value="\{26k*(3/13-hold_skew/2)*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 700 630 0 1 {name=l42 lab=bias_hold}
T {divider: 26k, clock gates centred at 10/13 vdd, 27 uA, about 4.6k source for fast settling} 820 590 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 600 0 0 {name=Rdivider_mid value="\{26k*hold_skew*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l45 lab=bias_hold}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l46 lab=bias_track}
T {hold gate hold_skew above track gate, 0.142 vdd by default. More skew in a master widens the threshold's hysteresis, so only a slave takes more.} 2220 590 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 600 0 0 {name=Rdivider_bottom value="\{26k*(10/13-hold_skew/2)*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l43 lab=bias_track}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l44 lab=vss}
T {divider: 26k, clock gates centred at 10/13 vdd, 27 uA, about 4.6k source for fast settling} 1520 590 0 0 0.2 0.2 {}
