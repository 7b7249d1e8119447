v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=peak0}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=peak1}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rload_p value="\{119*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=outn}
C {devices/res.sym} 700 0 0 0 {name=Rload_n value="\{119*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 lab=outp}
C {devices/nfet.sym} 1400 0 0 0 {name=Npair_p model=nmos_slvt nfin=320 l=21n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l7 lab=source_p}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=vss}
T {input pair: 320 fins slvt, 3.9 uA a fin, source 0.23 V at ss_cold} 1500 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Npair_n model=nmos_slvt nfin=320 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l11 lab=source_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l12 lab=vss}
T {input pair: 320 fins slvt, 3.9 uA a fin, source 0.23 V at ss_cold} 2200 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Ntail_p model=nmos_lvt nfin=63 l=21n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=source_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {tail half: 63 fins, 1.26 mA at 20 uA a fin} 100 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 200 0 0 {name=Ntail_n model=nmos_lvt nfin=63 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 lab=source_n}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
T {tail half: 63 fins, 1.26 mA at 20 uA a fin} 800 190 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 200 0 0 {name=Rdegeneration value="\{310*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l21 lab=source_p}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l22 lab=source_n}
C {devices/capa.sym} 2100 200 0 0 {name=Cfixed_p value="\{250f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l23 lab=source_p}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 0 400 0 0 {name=Cfixed_n value="\{250f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l25 lab=source_n}
C {devices/lab_pin.sym} 0 430 0 1 {name=l26 lab=vss}
C {devices/capa.sym} 700 400 0 0 {name=Cpeak0_p value="\{92f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 700 370 0 1 {name=l27 lab=source_p}
C {devices/lab_pin.sym} 700 430 0 1 {name=l28 lab=switch0_p}
C {devices/nfet.sym} 1400 400 0 0 {name=Nswitch0_p model=nmos_lvt nfin=24 l=21n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l29 lab=switch0_p}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l30 lab=peak0}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l32 lab=vss}
T {peak switch: 24 fins, 220 ohm, near the 92 fF reactance at 8 GHz to flatten the boost above it} 1500 390 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 400 0 0 {name=Rkeep0_p value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l33 lab=switch0_p}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cpeak0_n value="\{92f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l35 lab=source_n}
C {devices/lab_pin.sym} 0 630 0 1 {name=l36 lab=switch0_n}
C {devices/nfet.sym} 700 600 0 0 {name=Nswitch0_n model=nmos_lvt nfin=24 l=21n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l37 lab=switch0_n}
C {devices/lab_pin.sym} 680 600 0 0 {name=l38 lab=peak0}
C {devices/lab_pin.sym} 720 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l40 lab=vss}
T {peak switch: 24 fins, 220 ohm, near the 92 fF reactance at 8 GHz to flatten the boost above it} 800 590 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 600 0 0 {name=Rkeep0_n value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l41 lab=switch0_n}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 2100 600 0 0 {name=Cpeak1_p value="\{184f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l43 lab=source_p}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l44 lab=switch1_p}
C {devices/nfet.sym} 0 800 0 0 {name=Nswitch1_p model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 lab=switch1_p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=peak1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
T {peak switch: 48 fins, 110 ohm, near the 184 fF reactance at 8 GHz to flatten the boost above it} 100 790 0 0 0.2 0.2 {}
C {devices/res.sym} 700 800 0 0 {name=Rkeep1_p value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l49 lab=switch1_p}
C {devices/lab_pin.sym} 700 830 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=Cpeak1_n value="\{184f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l51 lab=source_n}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l52 lab=switch1_n}
C {devices/nfet.sym} 2100 800 0 0 {name=Nswitch1_n model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l53 lab=switch1_n}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l54 lab=peak1}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l56 lab=vss}
T {peak switch: 48 fins, 110 ohm, near the 184 fF reactance at 8 GHz to flatten the boost above it} 2200 790 0 0 0.2 0.2 {}
C {devices/res.sym} 0 1000 0 0 {name=Rkeep1_n value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l57 lab=switch1_n}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l58 lab=vss}
T {Keepers hold the nodes of the open peak switches at vss. Left floating, they pumped} -400 -560 0 0 0.2 0.2 {}
T {0.2 V below ground under PRBS data and turned the open switches partly on.} -400 -530 0 0 0.2 0.2 {}
