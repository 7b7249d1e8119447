v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {inverter} -40 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 0 0 0 {name=N1n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {inverter: 2 fins a side, p and n fins carry about the same here} 150 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=N1p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {inverter: 2 fins a side, p and n fins carry about the same here} 150 150 0 0 0.15 0.15 {}
