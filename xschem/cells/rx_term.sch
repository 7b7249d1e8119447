v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=rxp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=rxn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rp value="\{50*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=rxp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vcm}
C {devices/res.sym} 700 0 0 0 {name=Rn value="\{50*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 lab=rxn}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 lab=vcm}
C {devices/res.sym} 1400 0 0 0 {name=Rtop value="\{4.2k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l6 lab=vcm}
C {devices/res.sym} 2100 0 0 0 {name=Rbottom value="\{9.8k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l8 lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=Cdecouple value="\{2p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 lab=vss}
T {vcm is 0.7 vdd from a 14k divider drawing 50 uA} -400 -560 0 0 0.2 0.2 {}
