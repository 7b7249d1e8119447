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
T {master-slave flip-flop, rising edge} -40 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nck1n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock inverter: 2 fins, drives four pass-gate and two keeper gates} 150 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=Nck1p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {clock inverter: 2 fins, drives four pass-gate and two keeper gates} 150 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=Nck2n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=cki}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {clock inverter: 2 fins, drives four pass-gate and two keeper gates} 150 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 480 0 0 {name=Nck2p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=cki}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {clock inverter: 2 fins, drives four pass-gate and two keeper gates} 150 470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 640 0 0 {name=Ninn model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=db}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {input inverter: 2 fins, buffers d onto the master pass gate} 150 630 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=Ninp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=db}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {input inverter: 2 fins, buffers d onto the master pass gate} 150 790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 960 0 0 {name=Nt1n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=db}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 150 950 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1120 0 0 {name=Nt1p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=m}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=cki}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=db}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 150 1110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1280 0 0 {name=Nmln model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=mb}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=m}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=vss}
T {latch inverter: 2 fins, drives the next pass gate and the keeper} 150 1270 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1440 0 0 {name=Nmlp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 lab=mb}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 lab=m}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 lab=vdd}
T {latch inverter: 2 fins, drives the next pass gate and the keeper} 150 1430 0 0 0.15 0.15 {}
T {master-slave flip-flop, rising edge} 860 -160 0 0 0.35 0.35 {}
C {devices/pfet.sym} 900 0 0 0 {name=Nk1p model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=k1x}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=mb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {keeper: 1 fin, weak so that the pass gate wins on a write} 1050 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 160 0 0 {name=Nk1pc model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 130 0 1 {name=l45 lab=m}
C {devices/lab_pin.sym} 880 160 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 920 190 0 1 {name=l47 lab=k1x}
C {devices/lab_pin.sym} 920 160 0 1 {name=l48 lab=vdd}
T {keeper clock switch: 1 fin, in series with the keeper} 1050 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 320 0 0 {name=Nk1nc model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l49 lab=m}
C {devices/lab_pin.sym} 880 320 0 0 {name=l50 lab=cki}
C {devices/lab_pin.sym} 920 350 0 1 {name=l51 lab=k1y}
C {devices/lab_pin.sym} 920 320 0 1 {name=l52 lab=vss}
T {keeper clock switch: 1 fin, in series with the keeper} 1050 310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 480 0 0 {name=Nk1n model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 450 0 1 {name=l53 lab=k1y}
C {devices/lab_pin.sym} 880 480 0 0 {name=l54 lab=mb}
C {devices/lab_pin.sym} 920 510 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l56 lab=vss}
T {keeper: 1 fin, weak so that the pass gate wins on a write} 1050 470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 640 0 0 {name=Nt2n model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 610 0 1 {name=l57 lab=s}
C {devices/lab_pin.sym} 880 640 0 0 {name=l58 lab=cki}
C {devices/lab_pin.sym} 920 670 0 1 {name=l59 lab=mb}
C {devices/lab_pin.sym} 920 640 0 1 {name=l60 lab=vss}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 1050 630 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 800 0 0 {name=Nt2p model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 770 0 1 {name=l61 lab=s}
C {devices/lab_pin.sym} 880 800 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 920 830 0 1 {name=l63 lab=mb}
C {devices/lab_pin.sym} 920 800 0 1 {name=l64 lab=vdd}
T {pass gate: 2 fins a side, overpowers the 1-fin keeper} 1050 790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 960 0 0 {name=Nsln model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 930 0 1 {name=l65 lab=qb}
C {devices/lab_pin.sym} 880 960 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 920 990 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=l68 lab=vss}
T {latch inverter: 2 fins, drives the next pass gate and the keeper} 1050 950 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1120 0 0 {name=Nslp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l69 lab=qb}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l72 lab=vdd}
T {latch inverter: 2 fins, drives the next pass gate and the keeper} 1050 1110 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1280 0 0 {name=Nk2p model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l73 lab=k2x}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l76 lab=vdd}
T {keeper: 1 fin, weak so that the pass gate wins on a write} 1050 1270 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1440 0 0 {name=Nk2pc model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l77 lab=s}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l78 lab=cki}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l79 lab=k2x}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l80 lab=vdd}
T {keeper clock switch: 1 fin, in series with the keeper} 1050 1430 0 0 0.15 0.15 {}
T {master-slave flip-flop, rising edge} 1760 -160 0 0 0.35 0.35 {}
C {devices/nfet.sym} 1800 0 0 0 {name=Nk2nc model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l81 lab=s}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l82 lab=ckb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l83 lab=k2y}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l84 lab=vss}
T {keeper clock switch: 1 fin, in series with the keeper} 1950 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1800 160 0 0 {name=Nk2n model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l85 lab=k2y}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l88 lab=vss}
T {keeper: 1 fin, weak so that the pass gate wins on a write} 1950 150 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1800 320 0 0 {name=Noutn model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l92 lab=vss}
T {output inverter: 2 fins, drives 1 fF and the wire} 1950 310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 480 0 0 {name=Noutp model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l96 lab=vdd}
T {output inverter: 2 fins, drives 1 fF and the wire} 1950 470 0 0 0.15 0.15 {}
