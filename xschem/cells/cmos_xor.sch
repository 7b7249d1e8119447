v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {xor as AOI22 of a b and their complements} -40 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nian model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ab}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {complement inverter: 2 fins, drives one AOI input pair} 150 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=Niap model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=ab}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {complement inverter: 2 fins, drives one AOI input pair} 150 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nibn model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=bb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {complement inverter: 2 fins, drives one AOI input pair} 150 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 480 0 0 {name=Nibp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=bb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {complement inverter: 2 fins, drives one AOI input pair} 150 470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 640 0 0 {name=Nn1 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {AOI pull-down: 2 fins, two in series} 150 630 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=Nn2 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=x1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {AOI pull-down: 2 fins, two in series} 150 790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 960 0 0 {name=Nn3 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=ab}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {AOI pull-down: 2 fins, two in series} 150 950 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1120 0 0 {name=Nn4 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=x2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=bb}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {AOI pull-down: 2 fins, two in series} 150 1110 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1280 0 0 {name=Np1 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=x3}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=vdd}
T {AOI pull-up: 2 fins, two in series} 150 1270 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1440 0 0 {name=Np2 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 lab=x3}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 lab=vdd}
T {AOI pull-up: 2 fins, two in series} 150 1430 0 0 0.15 0.15 {}
T {xor as AOI22 of a b and their complements} 860 -160 0 0 0.35 0.35 {}
C {devices/pfet.sym} 900 0 0 0 {name=Np3 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=ab}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=x3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {AOI pull-up: 2 fins, two in series} 1050 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 160 0 0 {name=Np4 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 130 0 1 {name=l45 lab=y}
C {devices/lab_pin.sym} 880 160 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} 920 190 0 1 {name=l47 lab=x3}
C {devices/lab_pin.sym} 920 160 0 1 {name=l48 lab=vdd}
T {AOI pull-up: 2 fins, two in series} 1050 150 0 0 0.15 0.15 {}
