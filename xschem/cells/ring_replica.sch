v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ctrl}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=vb}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=12 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=rep}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {half of the stage input, held fully on} 60 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=15 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {half of the stage floor tail} 460 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ctrl}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {half of the stage DAC tail} 860 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=9 l=21n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=rep}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=cross}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {half of the cross pair, held fully on} 1260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt nfin=10 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=cross}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {half of the cross floor tail} 1660 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=cross}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ctrl}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {half of the cross DAC tail} 2060 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 160 0 0 {name=N7 model=pmos_lvt nfin=15 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 lab=rep}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 lab=vdd}
T {half of the stage load} 60 110 0 0 0.2 0.2 {}
C {devices/res.sym} 400 160 0 0 {name=R1 value="\{41k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 400 190 0 0 {name=l30 lab=vref}
C {devices/res.sym} 800 160 0 0 {name=R2 value="\{29k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 130 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 800 190 0 0 {name=l32 lab=vss}
C {devices/nfet.sym} 1200 160 0 0 {name=N8 model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l33 lab=left}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l35 lab=common}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l36 lab=vss}
T {amplifier input: 32 fins for low offset at 10 uA} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 160 0 0 {name=N9 model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l37 lab=right}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l38 lab=rep}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l39 lab=common}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l40 lab=vss}
T {amplifier input: 32 fins for low offset at 10 uA} 1660 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 160 0 0 {name=N10 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l41 lab=common}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l44 lab=vss}
T {amplifier tail: 4 fins, 20 uA from vb} 2060 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 320 0 0 {name=N11 model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l45 lab=left}
C {devices/lab_pin.sym} -20 320 0 0 {name=l46 lab=left}
C {devices/lab_pin.sym} 20 350 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l48 lab=vdd}
T {diode load: 4 fins at 10 uA} 60 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 320 0 0 {name=N12 model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l49 lab=right}
C {devices/lab_pin.sym} 380 320 0 0 {name=l50 lab=right}
C {devices/lab_pin.sym} 420 350 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l52 lab=vdd}
T {diode load: 4 fins at 10 uA} 460 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 320 0 0 {name=N13 model=pmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 820 290 0 0 {name=l53 lab=turn}
C {devices/lab_pin.sym} 780 320 0 0 {name=l54 lab=left}
C {devices/lab_pin.sym} 820 350 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l56 lab=vdd}
T {mirror 1:2 to the output side} 860 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 320 0 0 {name=N14 model=pmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l58 lab=right}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l60 lab=vdd}
T {mirror 1:2 drives vbp up} 1260 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 320 0 0 {name=N15 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l61 lab=turn}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l62 lab=turn}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l64 lab=vss}
T {turn-around diode: 8 fins at 20 uA} 1660 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 320 0 0 {name=N16 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l66 lab=turn}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l68 lab=vss}
T {turn-around mirror drives vbp down} 2060 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=C1 value="\{200f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l70 lab=vss}
