v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {TSPC flop, rising edge, qb dynamic while ck is low} -40 -160 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 0 0 0 {name=N1pd model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {TSPC input stack: 2 fins, sets x within a quarter cycle at ss} 150 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=N1pc model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=x1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {TSPC input stack: 2 fins, sets x within a quarter cycle at ss} 150 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=N1n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {TSPC input pull-down: 2 fins, also discharges x after the edge, so kept no wider} 150 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 480 0 0 {name=N2p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {TSPC precharge: 2 fins, restores y in the low half cycle} 150 470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 640 0 0 {name=N2nx model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=y1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {TSPC evaluate stack: 3 fins, discharges y before stage 3 can glitch} 150 630 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=N2nc model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=y1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {TSPC evaluate stack: 3 fins, discharges y before stage 3 can glitch} 150 790 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 960 0 0 {name=N3p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {TSPC output pull-up: 2 fins, drives one or two gate loads} 150 950 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1120 0 0 {name=N3nc model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=z}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {TSPC output stack: 2 fins, weaker than the evaluate stack on purpose} 150 1110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1280 0 0 {name=N3ny model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=z}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=vss}
T {TSPC output stack: 2 fins, weaker than the evaluate stack on purpose} 150 1270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1440 0 0 {name=Noutn model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 lab=vss}
T {output inverter: 2 fins, drives 1 fF, the wire and pass-gate loads} 150 1430 0 0 0.15 0.15 {}
T {TSPC flop, rising edge, qb dynamic while ck is low} 860 -160 0 0 0.35 0.35 {}
C {devices/pfet.sym} 900 0 0 0 {name=Noutp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {output inverter: 2 fins, drives 1 fF, the wire and pass-gate loads} 1050 -10 0 0 0.15 0.15 {}
