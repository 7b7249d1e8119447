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
T {An sram and an slvt NMOS at equal density differ by about 0.21 V in gate-source voltage. The sram} -400 -570 0 0 0.2 0.2 {}
T {diode holds a, and the slvt sink under it puts that difference across 4.1k, so 6.38k from vdd drops} -400 -540 0 0 0.2 0.2 {}
T {0.30 V. The start-up loop on the left only sets the diode's density, and its errors reach the swing} -400 -510 0 0 0.2 0.2 {}
T {about five times weaker.} -400 -480 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rsource_a value="\{2.4k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=top_a}
T {degeneration: 0.12 V at 50 uA, so the sources match by resistor ratio} 60 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=Nsource_a model=pmos_slvt nfin=400 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=stack_source_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=gate_p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=top_a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vdd}
T {source of the sram diode: four times the b side} 460 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 0 0 0 {name=Nsource_a_low model=pmos_slvt nfin=800 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=gate_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=stack_source_a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
T {stacked, so the upper device keeps its drain as vdd moves} 860 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=Rsource_b value="\{9.6k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=top_b}
T {degeneration: four times Rsource_a at a quarter of the current} 1260 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1600 0 0 0 {name=Nsource_b model=pmos_slvt nfin=100 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=stack_source_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=gate_p}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=top_b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
T {mirror diode: 100 fins, 12.5 uA} 1660 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2000 0 0 0 {name=Nsource_b_low model=pmos_slvt nfin=200 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=gate_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=gate_p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=stack_source_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {stacked as on the a side} 2060 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 160 0 0 {name=Cgate_p value="\{1p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 0 190 0 0 {name=l22 lab=gate_p}
T {gate_p follows vdd ripple, so the sources hold their current} 60 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 160 0 0 {name=Nreference_a model=nmos_sram nfin=2000 l=21n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 380 160 0 0 {name=l24 lab=a}
C {devices/lab_pin.sym} 420 190 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 160 0 0 {name=l26 lab=vss}
T {sram diode: 2000 fins at 25 nA a fin, 0.45 mV at one sigma} 460 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 160 0 0 {name=Nreference_b model=nmos_slvt nfin=500 l=21n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l27 lab=stack_b}
C {devices/lab_pin.sym} 780 160 0 0 {name=l28 lab=a}
C {devices/lab_pin.sym} 820 190 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 820 160 0 0 {name=l30 lab=vss}
T {slvt at the diode's density: 500 fins at 12.5 uA} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 160 0 0 {name=Nreference_b_top model=nmos_slvt nfin=1000 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l31 lab=gate_p}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l32 lab=a}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l33 lab=stack_b}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l34 lab=vss}
T {stacked, so gate_p's move with vdd stays off x} 1260 110 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 160 0 0 {name=Rdifference value="\{16.6k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l36 lab=vss}
T {carries the 0.21 V difference at 12.5 uA} 1660 110 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 160 0 0 {name=Rstart value="\{200k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l38 lab=kick}
T {start-up pull-up: 3 uA} 2060 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nsense model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l39 lab=kick}
C {devices/lab_pin.sym} -20 320 0 0 {name=l40 lab=a}
C {devices/lab_pin.sym} 20 350 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l42 lab=vss}
T {start-up sense: holds kick low once a passes about 0.2 V} 60 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 320 0 0 {name=Nstart model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l43 lab=gate_p}
C {devices/lab_pin.sym} 380 320 0 0 {name=l44 lab=kick}
C {devices/lab_pin.sym} 420 350 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l46 lab=vss}
T {start-up pull-down on gate_p: rvt, so it leaks nothing when off} 460 270 0 0 0.2 0.2 {}
C {devices/res.sym} 800 320 0 0 {name=Rswing_top value="\{3.19k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 0 {name=l48 lab=swing_mid}
T {swing: 6.38k at 47 uA, 1.45 times the difference} 860 270 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 320 0 0 {name=Rswing_bottom value="\{3.19k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l49 lab=swing_mid}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l50 lab=swing_low}
T {swing: lower half, common-mode tap above it} 1260 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 320 0 0 {name=Cfollow value="\{4p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l52 lab=swing_low}
T {swing_low follows vdd ripple against the sinks' 6000 fins of drain} 1660 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 320 0 0 {name=Nsink_top model=nmos_slvt nfin=4000 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l53 lab=swing_low}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l55 lab=stack_sink}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l56 lab=vss}
T {upper sink: twice the fins, so Nsink keeps its drain as vdd moves} 2060 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 480 0 0 {name=Nsink model=nmos_slvt nfin=2000 l=21n}
C {devices/lab_pin.sym} 20 450 0 0 {name=l57 lab=stack_sink}
C {devices/lab_pin.sym} -20 480 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 20 510 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
T {slvt sink: 2000 fins at the diode's density, 0.45 mV at one sigma} 60 430 0 0 0.2 0.2 {}
C {devices/res.sym} 400 480 0 0 {name=Rsink value="\{4.1k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 450 0 0 {name=l61 lab=tail}
C {devices/lab_pin.sym} 400 510 0 0 {name=l62 lab=vss}
T {carries the 0.21 V difference at 50 uA} 460 430 0 0 0.2 0.2 {}
C {devices/res.sym} 800 480 0 0 {name=Rtrim value="\{500k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 510 0 0 {name=l64 lab=tail}
T {supply trim: 1 uA into tail cancels the sinks' remaining drain effect} 860 430 0 0 0.2 0.2 {}
