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
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=ctrl}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vb}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=vbp}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=24 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input: 24 fins keep gm/Id near 10 at full tail} 60 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=24 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input: 24 fins keep gm/Id near 10 at full tail} 460 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=30 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {floor tail: 30 fins at 5 uA a fin from vb} 860 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ctrl}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {DAC tail: 6 fins, 3:2 with the cross pair} 1260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt nfin=18 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=cross}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {cross pair: 18 fins lift the gain above 1.4} 1660 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=18 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=cross}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {cross pair: 18 fins lift the gain above 1.4} 2060 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 160 0 0 {name=N7 model=nmos_lvt nfin=20 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 lab=cross}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {cross floor tail: 20 fins, 2/3 of the input tail} 60 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 160 0 0 {name=N8 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 lab=cross}
C {devices/lab_pin.sym} 380 160 0 0 {name=l30 lab=ctrl}
C {devices/lab_pin.sym} 420 190 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 160 0 0 {name=l32 lab=vss}
T {cross DAC tail: 4 fins, 2/3 of the input DAC tail} 460 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 160 0 0 {name=N9 model=pmos_lvt nfin=30 l=21n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 780 160 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 820 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l36 lab=vdd}
T {load: 30 fins keep vbp above 0.2 V at the top code} 860 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 160 0 0 {name=N10 model=pmos_lvt nfin=30 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l40 lab=vdd}
T {load: 30 fins keep vbp above 0.2 V at the top code} 1260 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 160 0 0 {name=C0p value="\{1.05f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l42 lab=bank0p}
C {devices/nfet.sym} 2000 160 0 0 {name=N11 model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l43 lab=bank0p}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l44 lab=band0}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l46 lab=vss}
T {band switch: 3 fins, well under the capacitor's impedance at 4 GHz} 2060 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 320 0 0 {name=C0n value="\{1.05f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 0 350 0 0 {name=l48 lab=bank0n}
C {devices/nfet.sym} 400 320 0 0 {name=N12 model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l49 lab=bank0n}
C {devices/lab_pin.sym} 380 320 0 0 {name=l50 lab=band0}
C {devices/lab_pin.sym} 420 350 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l52 lab=vss}
T {band switch: 3 fins, well under the capacitor's impedance at 4 GHz} 460 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 320 0 0 {name=C1p value="\{2.1f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 800 350 0 0 {name=l54 lab=bank1p}
C {devices/nfet.sym} 1200 320 0 0 {name=N13 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l55 lab=bank1p}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l56 lab=band1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l58 lab=vss}
T {band switch: 6 fins, well under the capacitor's impedance at 4 GHz} 1260 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 320 0 0 {name=C1n value="\{2.1f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l60 lab=bank1n}
C {devices/nfet.sym} 2000 320 0 0 {name=N14 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l61 lab=bank1n}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l62 lab=band1}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l64 lab=vss}
T {band switch: 6 fins, well under the capacitor's impedance at 4 GHz} 2060 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=C2p value="\{4.2f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l66 lab=bank2p}
C {devices/nfet.sym} 400 480 0 0 {name=N15 model=nmos_lvt nfin=12 l=21n}
C {devices/lab_pin.sym} 420 450 0 0 {name=l67 lab=bank2p}
C {devices/lab_pin.sym} 380 480 0 0 {name=l68 lab=band2}
C {devices/lab_pin.sym} 420 510 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l70 lab=vss}
T {band switch: 12 fins, well under the capacitor's impedance at 4 GHz} 460 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 480 0 0 {name=C2n value="\{4.2f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 800 510 0 0 {name=l72 lab=bank2n}
C {devices/nfet.sym} 1200 480 0 0 {name=N16 model=nmos_lvt nfin=12 l=21n}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l73 lab=bank2n}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l74 lab=band2}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 lab=vss}
T {band switch: 12 fins, well under the capacitor's impedance at 4 GHz} 1260 430 0 0 0.2 0.2 {}
