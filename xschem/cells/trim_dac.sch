v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=trim0}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=trim1}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=trim4}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=trim5}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=trim6}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=ckp}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=ckn}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=vb}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {Trim DAC, 7 bits two's complement, sign and magnitude steering, on while the master tracks} -400 -700 0 0 0.25 0.25 {}
T {Code c puts (2c + 1) units more into outp than into outn: a positive code sends 2c + 1 units to outp, a} -400 -675 0 0 0.2 0.2 {}
T {negative code -(2c + 1) units to outn, and the rest go to vdd. A positive code pulls the master's qp down} -400 -650 0 0 0.2 0.2 {}
T {and raises the decision threshold of dp - dn, which moves the decisions towards 0.} -400 -625 0 0 0.2 0.2 {}
T {A unit is the voltage of the sense diodes, ref_source, across 118k. gate_ref sits one cell gate-source voltage} -400 -600 0 0 0.2 0.2 {}
T {above ref_source, and every cell is a source follower from gate_ref onto its own resistor, so a cell copies} -400 -575 0 0 0.2 0.2 {}
T {ref_source onto its resistor through no mirror and no difference of currents. Only the thresholds of the} -400 -550 0 0 0.2 0.2 {}
T {diode and of the cell, a few mV against 0.2 V, move a unit under mismatch. ref_source falls with} -400 -525 0 0 0.2 0.2 {}
T {temperature about as fast as the latch's gm at its decision, so the input-referred step holds from -40 to} -400 -500 0 0 0.2 0.2 {}
T {125 C. Each cell has a device towards the set line and one towards the clear line, and the code puts} -400 -475 0 0 0.2 0.2 {}
T {gate_ref on one of the two gates. The lines reach the outputs through a clock pair driven like the master,} -400 -450 0 0 0.2 0.2 {}
T {so the trim acts only while the data pair does and never disturbs a held decision. Input vb is unused.} -400 -425 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rpull value="\{21k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gate_ref}
T {pull-up: about 15 uA down the diode stack at tt} 120 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 0 0 0 {name=Ndiode model=nmos_slvt nfin=20 l=21n}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l3 lab=gate_ref}
C {devices/lab_pin.sym} 680 0 0 0 {name=l4 lab=gate_ref}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=ref_source}
C {devices/lab_pin.sym} 720 0 0 1 {name=l6 lab=vss}
T {diode: 20 fins at about 10 units, the density of every cell} 820 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 0 0 0 {name=Nsense_top model=nmos_slvt nfin=96 l=21n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l7 lab=ref_source}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l8 lab=ref_source}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 lab=sense_mid}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l10 lab=vss}
T {sense diode: two of 96 fins in series set ref_source, 0.2 V at tt} 1520 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Nsense_bottom model=nmos_slvt nfin=96 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l11 lab=sense_mid}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l12 lab=ref_source}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l14 lab=vss}
T {sense diode: 96 fins each, so their threshold spread is 1.4 mV} 2220 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=Cgate value="\{400f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l15 lab=gate_ref}
C {devices/lab_pin.sym} 0 230 0 1 {name=l16 lab=vss}
T {holds gate_ref within 2 % while the cells' gates switch} 120 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 200 0 0 {name=Ninvert_p6 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 lab=sign_bar}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=trim6}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 820 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 200 0 0 {name=Ninvert_n6 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 lab=sign_bar}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=trim6}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 lab=vss}
T {static inverter: 1 fin} 1520 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 200 0 0 {name=Nset_out model=nmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l25 lab=set_out}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l26 lab=sign_bar}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l27 lab=set}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l28 lab=vss}
T {set line on for a positive code: 48 fins for 127 units} 2220 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 400 0 0 {name=Nclear_out model=nmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=clear_out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=trim6}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=clear}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {clear line on for a negative code} 120 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 400 0 0 {name=Nset_dump model=pmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l33 lab=set}
C {devices/lab_pin.sym} 680 400 0 0 {name=l34 lab=sign_bar}
C {devices/lab_pin.sym} 720 430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 400 0 1 {name=l36 lab=vdd}
T {set line to vdd for a negative code} 820 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 400 0 0 {name=Nclear_dump model=pmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l37 lab=clear}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l38 lab=trim6}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l40 lab=vdd}
T {clear line to vdd for a positive code} 1520 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 400 0 0 {name=Ntrack_set model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l42 lab=ckp}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l43 lab=set_out}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l44 lab=vss}
T {clock pair: lvt, into outp while the master tracks} 2220 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nhold_set model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=ckn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=set_out}
C {devices/lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {clock pair: slvt, to vdd while it holds; skews the pair to hold} 120 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 600 0 0 {name=Ntrack_clear model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 680 600 0 0 {name=l50 lab=ckp}
C {devices/lab_pin.sym} 720 630 0 1 {name=l51 lab=clear_out}
C {devices/lab_pin.sym} 720 600 0 1 {name=l52 lab=vss}
T {clock pair: lvt, into outn while the master tracks} 820 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 600 0 0 {name=Nhold_clear model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l55 lab=clear_out}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l56 lab=vss}
T {clock pair: 32 fins a side load both phases equally} 1520 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 600 0 0 {name=Ncell_set_half model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l57 lab=set}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l58 lab=gate_set_half}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l59 lab=source_half}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l60 lab=vss}
T {half cell: 1 unit, 2 fins a unit like the follower} 2220 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Ncell_clear_half model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l61 lab=clear}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 lab=gate_clear_half}
C {devices/lab_pin.sym} 20 830 0 1 {name=l63 lab=source_half}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 lab=vss}
T {half cell: the same cell towards the clear line} 120 790 0 0 0.2 0.2 {}
C {devices/res.sym} 700 800 0 0 {name=Rcell_half value="\{118k/1*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l65 lab=source_half}
C {devices/lab_pin.sym} 700 830 0 1 {name=l66 lab=vss}
T {half cell: 118k over 1} 820 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 800 0 0 {name=Npass_set_half model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l67 lab=gate_set_half}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l68 lab=trim6}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l69 lab=gate_ref}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l70 lab=vdd}
T {gate switch: 1 fin, gate_ref to the set device} 1520 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 800 0 0 {name=Noff_set_half model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l71 lab=gate_set_half}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l72 lab=trim6}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l74 lab=vss}
T {gate switch: set device off} 2220 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1000 0 0 {name=Npass_clear_half model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l75 lab=gate_clear_half}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l76 lab=gate_set_half}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l77 lab=gate_ref}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l78 lab=vdd}
T {gate switch: inverts the set gate, from gate_ref} 120 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1000 0 0 {name=Noff_clear_half model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 970 0 1 {name=l79 lab=gate_clear_half}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l80 lab=gate_set_half}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l82 lab=vss}
T {gate switch: clear device off} 820 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1000 0 0 {name=Ncell_clear0 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l83 lab=clear}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l84 lab=gate_clear0}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l85 lab=source0}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l86 lab=vss}
T {bit 0: 2 units, 2 fins a unit like the follower} 1520 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1000 0 0 {name=Ncell_set0 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l87 lab=set}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l88 lab=gate_set0}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l89 lab=source0}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l90 lab=vss}
T {bit 0: the same cell towards the set line} 2220 990 0 0 0.2 0.2 {}
C {devices/res.sym} 0 1200 0 0 {name=Rcell0 value="\{118k/2*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l91 lab=source0}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l92 lab=vss}
T {bit 0: 118k over 2} 120 1190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 1200 0 0 {name=Npass_clear0 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l93 lab=gate_clear0}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l94 lab=trim0}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l95 lab=gate_ref}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l96 lab=vdd}
T {gate switch: 1 fin, gate_ref to the clear device} 820 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1200 0 0 {name=Noff_clear0 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l97 lab=gate_clear0}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l98 lab=trim0}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l100 lab=vss}
T {gate switch: clear device off} 1520 1190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 1200 0 0 {name=Npass_set0 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l101 lab=gate_set0}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l102 lab=gate_clear0}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l103 lab=gate_ref}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l104 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 2220 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Noff_set0 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l105 lab=gate_set0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l106 lab=gate_clear0}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l108 lab=vss}
T {gate switch: set device off} 120 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1400 0 0 {name=Ncell_clear1 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l109 lab=clear}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l110 lab=gate_clear1}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l111 lab=source1}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l112 lab=vss}
T {bit 1: 4 units, 2 fins a unit like the follower} 820 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1400 0 0 {name=Ncell_set1 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l113 lab=set}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l114 lab=gate_set1}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l115 lab=source1}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l116 lab=vss}
T {bit 1: the same cell towards the set line} 1520 1390 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 1400 0 0 {name=Rcell1 value="\{118k/4*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l117 lab=source1}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l118 lab=vss}
T {bit 1: 118k over 4} 2220 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1600 0 0 {name=Npass_clear1 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l119 lab=gate_clear1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l120 lab=trim1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l121 lab=gate_ref}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l122 lab=vdd}
T {gate switch: 1 fin, gate_ref to the clear device} 120 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1600 0 0 {name=Noff_clear1 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l123 lab=gate_clear1}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l124 lab=trim1}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l126 lab=vss}
T {gate switch: clear device off} 820 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 1600 0 0 {name=Npass_set1 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l127 lab=gate_set1}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l128 lab=gate_clear1}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l129 lab=gate_ref}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l130 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 1520 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1600 0 0 {name=Noff_set1 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l131 lab=gate_set1}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l132 lab=gate_clear1}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l134 lab=vss}
T {gate switch: set device off} 2220 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1800 0 0 {name=Ncell_clear2 model=nmos_slvt nfin=16 l=21n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l135 lab=clear}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l136 lab=gate_clear2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l137 lab=source2}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l138 lab=vss}
T {bit 2: 8 units, 2 fins a unit like the follower} 120 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1800 0 0 {name=Ncell_set2 model=nmos_slvt nfin=16 l=21n}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l139 lab=set}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l140 lab=gate_set2}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l141 lab=source2}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l142 lab=vss}
T {bit 2: the same cell towards the set line} 820 1790 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 1800 0 0 {name=Rcell2 value="\{118k/8*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l143 lab=source2}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l144 lab=vss}
T {bit 2: 118k over 8} 1520 1790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 1800 0 0 {name=Npass_clear2 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l145 lab=gate_clear2}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l146 lab=trim2}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l147 lab=gate_ref}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l148 lab=vdd}
T {gate switch: 1 fin, gate_ref to the clear device} 2220 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2000 0 0 {name=Noff_clear2 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l149 lab=gate_clear2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l150 lab=trim2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l152 lab=vss}
T {gate switch: clear device off} 120 1990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 2000 0 0 {name=Npass_set2 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l153 lab=gate_set2}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l154 lab=gate_clear2}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l155 lab=gate_ref}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l156 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 820 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2000 0 0 {name=Noff_set2 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l157 lab=gate_set2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l158 lab=gate_clear2}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l160 lab=vss}
T {gate switch: set device off} 1520 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2000 0 0 {name=Ncell_clear3 model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l161 lab=clear}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l162 lab=gate_clear3}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l163 lab=source3}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l164 lab=vss}
T {bit 3: 16 units, 2 fins a unit like the follower} 2220 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2200 0 0 {name=Ncell_set3 model=nmos_slvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l165 lab=set}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l166 lab=gate_set3}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l167 lab=source3}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l168 lab=vss}
T {bit 3: the same cell towards the set line} 120 2190 0 0 0.2 0.2 {}
C {devices/res.sym} 700 2200 0 0 {name=Rcell3 value="\{118k/16*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 2170 0 1 {name=l169 lab=source3}
C {devices/lab_pin.sym} 700 2230 0 1 {name=l170 lab=vss}
T {bit 3: 118k over 16} 820 2190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 2200 0 0 {name=Npass_clear3 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l171 lab=gate_clear3}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l172 lab=trim3}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l173 lab=gate_ref}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l174 lab=vdd}
T {gate switch: 2 fins, gate_ref to the clear device, the gates settle within 100 ps of a code change} 1520 2190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2200 0 0 {name=Noff_clear3 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l175 lab=gate_clear3}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l176 lab=trim3}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l178 lab=vss}
T {gate switch: clear device off} 2220 2190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 2400 0 0 {name=Npass_set3 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l179 lab=gate_set3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l180 lab=gate_clear3}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l181 lab=gate_ref}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l182 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 120 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 2400 0 0 {name=Noff_set3 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l183 lab=gate_set3}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l184 lab=gate_clear3}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l186 lab=vss}
T {gate switch: set device off} 820 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2400 0 0 {name=Ncell_clear4 model=nmos_slvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l187 lab=clear}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l188 lab=gate_clear4}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l189 lab=source4}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l190 lab=vss}
T {bit 4: 32 units, 2 fins a unit like the follower} 1520 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2400 0 0 {name=Ncell_set4 model=nmos_slvt nfin=64 l=21n}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l191 lab=set}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l192 lab=gate_set4}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l193 lab=source4}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l194 lab=vss}
T {bit 4: the same cell towards the set line} 2220 2390 0 0 0.2 0.2 {}
C {devices/res.sym} 0 2600 0 0 {name=Rcell4 value="\{118k/32*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l195 lab=source4}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l196 lab=vss}
T {bit 4: 118k over 32} 120 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 2600 0 0 {name=Npass_clear4 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l197 lab=gate_clear4}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l198 lab=trim4}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l199 lab=gate_ref}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l200 lab=vdd}
T {gate switch: 4 fins, gate_ref to the clear device, the gates settle within 100 ps of a code change} 820 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2600 0 0 {name=Noff_clear4 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l201 lab=gate_clear4}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l202 lab=trim4}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l204 lab=vss}
T {gate switch: clear device off} 1520 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 2600 0 0 {name=Npass_set4 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 2570 0 1 {name=l205 lab=gate_set4}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l206 lab=gate_clear4}
C {devices/lab_pin.sym} 2120 2630 0 1 {name=l207 lab=gate_ref}
C {devices/lab_pin.sym} 2120 2600 0 1 {name=l208 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 2220 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2800 0 0 {name=Noff_set4 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l209 lab=gate_set4}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l210 lab=gate_clear4}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l212 lab=vss}
T {gate switch: set device off} 120 2790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 2800 0 0 {name=Ncell_clear5 model=nmos_slvt nfin=128 l=21n}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l213 lab=clear}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l214 lab=gate_clear5}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l215 lab=source5}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l216 lab=vss}
T {bit 5: 64 units, 2 fins a unit like the follower} 820 2790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2800 0 0 {name=Ncell_set5 model=nmos_slvt nfin=128 l=21n}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l217 lab=set}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l218 lab=gate_set5}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l219 lab=source5}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l220 lab=vss}
T {bit 5: the same cell towards the set line} 1520 2790 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 2800 0 0 {name=Rcell5 value="\{118k/64*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 2770 0 1 {name=l221 lab=source5}
C {devices/lab_pin.sym} 2100 2830 0 1 {name=l222 lab=vss}
T {bit 5: 118k over 64} 2220 2790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 3000 0 0 {name=Npass_clear5 model=pmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l223 lab=gate_clear5}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l224 lab=trim5}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l225 lab=gate_ref}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l226 lab=vdd}
T {gate switch: 8 fins, gate_ref to the clear device, the gates settle within 100 ps of a code change} 120 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 3000 0 0 {name=Noff_clear5 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l227 lab=gate_clear5}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l228 lab=trim5}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l230 lab=vss}
T {gate switch: clear device off} 820 2990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 3000 0 0 {name=Npass_set5 model=pmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l231 lab=gate_set5}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l232 lab=gate_clear5}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l233 lab=gate_ref}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l234 lab=vdd}
T {gate switch: inverts the clear gate, from gate_ref} 1520 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 3000 0 0 {name=Noff_set5 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l235 lab=gate_set5}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l236 lab=gate_clear5}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l238 lab=vss}
T {gate switch: set device off} 2220 2990 0 0 0.2 0.2 {}
