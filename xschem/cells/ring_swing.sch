v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=swing_low}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=swing_mid}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
T {Swing reference for the ring: a target that follows neither vdd nor the resistors.} -400 -600 0 0 0.2 0.2 {}
T {The amplifier holds b at a, so 12k carries the gate-source difference of an rvt and an slvt PMOS} -400 -570 0 0 0.2 0.2 {}
T {diode at equal density, about 0.12 V at every corner and temperature. The third sink copies that} -400 -540 0 0 0.2 0.2 {}
T {current into 29.4k below vdd, so swing_low sits 0.30 V under vdd and swing_mid half of that.} -400 -510 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rbias value="\{40k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {amplifier bias: about 10 uA at tt} 60 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=Nbias_p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=bias_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=bias_p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vdd}
T {amplifier bias diode} 460 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 0 0 0 {name=Ntail_p model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=common}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=bias_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
T {first stage tail: twice the bias} 860 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 0 0 0 {name=Ninput_b model=pmos_slvt nfin=16 l=21n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=left}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=common}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
T {input: slvt, so the pair works a threshold below vdd} 1260 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 0 0 0 {name=Ninput_a model=pmos_slvt nfin=16 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l15 lab=drive}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=a}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=common}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {input: 16 fins, matched} 1660 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 0 0 0 {name=Nmirror model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=left}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=left}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
T {mirror: 2 fins, the sinks' density, so left sits at drive's level} 2060 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 160 0 0 {name=Nload model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l23 lab=drive}
C {devices/lab_pin.sym} -20 160 0 0 {name=l24 lab=left}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vss}
T {mirror: 2 fins} 60 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 160 0 0 {name=Ccompensate value="\{200f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l27 lab=drive}
C {devices/lab_pin.sym} 400 190 0 0 {name=l28 lab=vss}
T {output capacitor: 200 fF} 460 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 160 0 0 {name=Nreference_a model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 780 160 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 820 190 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l32 lab=vdd}
T {rvt diode: 4 fins, about 2 uA a fin} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 160 0 0 {name=Nsink_a model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 lab=drive}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l35 lab=stack_a}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l36 lab=vss}
T {sink: two devices in series, as the others} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 160 0 0 {name=Nsink_a_low model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l37 lab=stack_a}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l38 lab=drive}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l40 lab=vss}
T {sink: lower device} 1660 110 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 160 0 0 {name=Rdifference value="\{12k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l42 lab=x}
T {12k carries the threshold difference, about 0.12 V} 2060 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 320 0 0 {name=Nreference_b model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l44 lab=b}
C {devices/lab_pin.sym} 20 350 0 0 {name=l45 lab=x}
C {devices/lab_pin.sym} 20 320 0 0 {name=l46 lab=x}
T {slvt diode: 4 fins, same density as the rvt diode} 60 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 320 0 0 {name=Nsink_b model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 380 320 0 0 {name=l48 lab=drive}
C {devices/lab_pin.sym} 420 350 0 0 {name=l49 lab=stack_b}
C {devices/lab_pin.sym} 420 320 0 0 {name=l50 lab=vss}
T {sink: matched to the others} 460 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 320 0 0 {name=Nsink_b_low model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 820 290 0 0 {name=l51 lab=stack_b}
C {devices/lab_pin.sym} 780 320 0 0 {name=l52 lab=drive}
C {devices/lab_pin.sym} 820 350 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=l54 lab=vss}
T {sink: lower device} 860 270 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 320 0 0 {name=Rswing_top value="\{1.47k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l56 lab=swing_mid}
T {swing: 2.94k at ten times the current of 12k, 2.45 times the difference} 1260 270 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 320 0 0 {name=Rswing_bottom value="\{1.47k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l57 lab=swing_mid}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l58 lab=swing_low}
T {swing: lower half, common-mode tap above it} 1660 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 320 0 0 {name=Nsink_swing model=nmos_lvt nfin=80 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l59 lab=swing_low}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l60 lab=drive}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l61 lab=stack_swing}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l62 lab=vss}
T {sink: the stack keeps its current within 0.3 % of the others over the supply range} 2060 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 480 0 0 {name=Nsink_swing_low model=nmos_lvt nfin=80 l=21n}
C {devices/lab_pin.sym} 20 450 0 0 {name=l63 lab=stack_swing}
C {devices/lab_pin.sym} -20 480 0 0 {name=l64 lab=drive}
C {devices/lab_pin.sym} 20 510 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l66 lab=vss}
T {sink: lower device} 60 430 0 0 0.2 0.2 {}
