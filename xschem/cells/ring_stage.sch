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
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=band0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=band2}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=vtail}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vbp}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=cm}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
T {Delay stage: lvt pair on a degenerated tail, PMOS stack in parallel with a resistor as load.} -400 -560 0 0 0.2 0.2 {}
T {The replica sets vbp so the load passes the DAC current at 3/7 vdd of swing, and the common-mode} -400 -530 0 0 0.2 0.2 {}
T {loop sets vtail so the stage's own common mode sits at vdd less half that swing.} -400 -500 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=Ninput_p model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input: 48 fins near 1 uA a fin, gain above 3 with no cross pair} 60 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=Ninput_n model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input: 48 fins; lvt, because slvt turns the drift positive} 460 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 0 0 0 {name=Ntail model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vtail}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=tail_source}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {tail: 48 fins, set by the common-mode loop} 860 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=Rtail value="\{1.9k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=tail_source}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {tail degeneration: 0.15 V, so one stage's tail matches the others} 1260 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 0 0 0 {name=Nload_p0 model=pmos_slvt nfin=24 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l15 lab=stack_p0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {load stack: three slvt devices in series match better than one} 1660 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2000 0 0 0 {name=Nload_p1 model=pmos_slvt nfin=24 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=stack_p1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=stack_p0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {load stack: middle device} 2060 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 160 0 0 {name=Nload_p2 model=pmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} -20 160 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=stack_p1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vdd}
T {load stack: output device twice as wide, kept out of saturation} 60 110 0 0 0.2 0.2 {}
C {devices/res.sym} 400 160 0 0 {name=Rload_p value="\{6.2k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 400 190 0 0 {name=l28 lab=outp}
T {fixed load: 6.2k carries most of the current, leaves vbp range at ff_cold code 0} 460 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 160 0 0 {name=Cfixed_p value="\{3.3f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=vss}
T {fixed load: 3.3 fF, the rest of the node in the bank and the gate capacitor} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 160 0 0 {name=Ncap_p model=nmos_lvt nfin=40 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l34 lab=vss}
T {gate capacitor: 40 fins, no cap_scale, so the corners spread less} 1260 110 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 160 0 0 {name=Rsense_p value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l36 lab=cm}
T {common-mode sense: 50k, a 7 % load} 1660 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2000 160 0 0 {name=Nload_n0 model=pmos_slvt nfin=24 l=21n}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l37 lab=stack_n0}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l40 lab=vdd}
T {load stack: three slvt devices in series match better than one} 2060 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 320 0 0 {name=Nload_n1 model=pmos_slvt nfin=24 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l41 lab=stack_n1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l43 lab=stack_n0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l44 lab=vdd}
T {load stack: middle device} 60 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 320 0 0 {name=Nload_n2 model=pmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 380 320 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 420 350 0 0 {name=l47 lab=stack_n1}
C {devices/lab_pin.sym} 420 320 0 0 {name=l48 lab=vdd}
T {load stack: output device twice as wide, kept out of saturation} 460 270 0 0 0.2 0.2 {}
C {devices/res.sym} 800 320 0 0 {name=Rload_n value="\{6.2k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 0 {name=l50 lab=outn}
T {fixed load: 6.2k carries most of the current, leaves vbp range at ff_cold code 0} 860 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 320 0 0 {name=Cfixed_n value="\{3.3f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l52 lab=vss}
T {fixed load: 3.3 fF, the rest of the node in the bank and the gate capacitor} 1260 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 320 0 0 {name=Ncap_n model=nmos_lvt nfin=40 l=21n}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l56 lab=vss}
T {gate capacitor: 40 fins, no cap_scale, so the corners spread less} 1660 270 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 320 0 0 {name=Rsense_n value="\{50k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l57 lab=outn}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l58 lab=cm}
T {common-mode sense: 50k, a 7 % load} 2060 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Cband0_p value="\{0.6f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l60 lab=bank0_p}
T {band 0: 0.6 fF, about 4 % of frequency} 60 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 480 0 0 {name=Nband0_p model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 450 0 0 {name=l61 lab=bank0_p}
C {devices/lab_pin.sym} 380 480 0 0 {name=l62 lab=band0}
C {devices/lab_pin.sym} 420 510 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l64 lab=vss}
T {band switch: 2 fins, well under the capacitor's impedance} 460 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 480 0 0 {name=Cband0_n value="\{0.6f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 800 510 0 0 {name=l66 lab=bank0_n}
T {band 0: 0.6 fF, about 4 % of frequency} 860 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 480 0 0 {name=Nband0_n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l67 lab=bank0_n}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l68 lab=band0}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l70 lab=vss}
T {band switch: 2 fins, well under the capacitor's impedance} 1260 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 480 0 0 {name=Cband1_p value="\{1.2f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l72 lab=bank1_p}
T {band 1: 1.2 fF, about 8 % of frequency} 1660 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 480 0 0 {name=Nband1_p model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l73 lab=bank1_p}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l74 lab=band1}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l76 lab=vss}
T {band switch: 4 fins, well under the capacitor's impedance} 2060 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 640 0 0 {name=Cband1_n value="\{1.2f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 0 670 0 0 {name=l78 lab=bank1_n}
T {band 1: 1.2 fF, about 8 % of frequency} 60 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 640 0 0 {name=Nband1_n model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 420 610 0 0 {name=l79 lab=bank1_n}
C {devices/lab_pin.sym} 380 640 0 0 {name=l80 lab=band1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l82 lab=vss}
T {band switch: 4 fins, well under the capacitor's impedance} 460 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 640 0 0 {name=Cband2_p value="\{2.4f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 800 670 0 0 {name=l84 lab=bank2_p}
T {band 2: 2.4 fF, about 16 % of frequency} 860 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 640 0 0 {name=Nband2_p model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l85 lab=bank2_p}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l86 lab=band2}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l88 lab=vss}
T {band switch: 8 fins, well under the capacitor's impedance} 1260 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 640 0 0 {name=Cband2_n value="\{2.4f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l90 lab=bank2_n}
T {band 2: 2.4 fF, about 16 % of frequency} 1660 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 640 0 0 {name=Nband2_n model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l91 lab=bank2_n}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l92 lab=band2}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l94 lab=vss}
T {band switch: 8 fins, well under the capacitor's impedance} 2060 590 0 0 0.2 0.2 {}
