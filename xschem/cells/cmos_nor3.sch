v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=c}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {nor3, a is the clock input} -40 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nna model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {NOR3 pull-down: 3 fins, gated-clock fall within 10 ps} 150 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 160 0 0 {name=Nnb model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {NOR3 pull-down: 3 fins, gated-clock fall within 10 ps} 150 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nnc model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {NOR3 pull-down: 3 fins, gated-clock fall within 10 ps} 150 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 480 0 0 {name=Npc model=pmos_lvt nfin=5 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=x2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=c}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {NOR3 pull-up: 5 fins, three in series for a sharp gated-clock rise} 150 470 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 640 0 0 {name=Npb model=pmos_lvt nfin=5 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=x2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {NOR3 pull-up: 5 fins, three in series for a sharp gated-clock rise} 150 630 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=Npa model=pmos_lvt nfin=5 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {NOR3 pull-up: 5 fins, three in series for a sharp gated-clock rise} 150 790 0 0 0.15 0.15 {}
