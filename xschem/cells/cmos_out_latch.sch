v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=g}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=gb}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {output latch, open while g is high, inverted output on its own inverter} -40 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 0 0 0 {name=Ntn model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 150 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=Ntp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=n}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 150 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nfn model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=feedback}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=n}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {latch inverter: 1 fin, loaded by the keeper alone, so it flips within a write} 150 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 480 0 0 {name=Nfp model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=feedback}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {latch inverter: 1 fin, loaded by the keeper alone, so it flips within a write} 150 470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 640 0 0 {name=Nkn model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=n}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=feedback}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {keeper: 1 fin regular Vt, weak so that the pass gate wins on a write} 150 630 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=Nkp model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=feedback}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {keeper: 1 fin regular Vt, weak so that the pass gate wins on a write} 150 790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 960 0 0 {name=Non model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=n}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {output inverter: 2 fins, drives the route to the logic apart from the latch's loop} 150 950 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1120 0 0 {name=Nop model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=n}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
T {output inverter: 2 fins, drives the route to the logic apart from the latch's loop} 150 1110 0 0 0.15 0.15 {}
