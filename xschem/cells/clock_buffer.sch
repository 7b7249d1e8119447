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
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=bias}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {Clock buffer between the ring and the samplers, one for each phase pair.} -400 -560 0 0 0.2 0.2 {}
T {The pair runs in strong inversion with a gain near one, so a near-sine phase leaves it a near-sine} -400 -530 0 0 0.2 0.2 {}
T {clock, and the samplers' data-dependent clock load reaches the ring only through the pair's drain overlap.} -400 -500 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=Ninput_p model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input: 32 fins, strong inversion for a linear pair} 60 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=Ninput_n model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input: 32 fins} 460 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 0 0 0 {name=Ntail model=nmos_lvt nfin=50 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {tail: 50 fins on the latch bias, 10 uA a fin over res_scale} 860 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=Rload_p value="\{480*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=outp}
T {load: I times R tracks the latch swing, common mode near vdd - 0.125 V} 1260 -50 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 0 0 0 {name=Rload_n value="\{480*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=outn}
T {load} 1660 -50 0 0 0.2 0.2 {}
