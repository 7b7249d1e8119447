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
T {The lines reach the outputs through a clock pair driven like the master: on while ckp - ckn is high, and} -400 -600 0 0 0.2 0.2 {}
T {skewed towards vdd like the latch's hold bias. The trim therefore acts only while the data pair does, and} -400 -575 0 0 0.2 0.2 {}
T {it never disturbs a held decision. The unit follows the gm of a replica of the latch's input pair, whose} -400 -550 0 0 0.2 0.2 {}
T {two currents differ by gm times 25 mV, so a code step stays between 1.4 and 1.8 mV at the input from -40} -400 -525 0 0 0.2 0.2 {}
T {to 125 C. An eighth of the replica's smaller current stays in the unit, since the replica's gm falls a} -400 -500 0 0 0.2 0.2 {}
T {little faster with temperature than the latch's own at its decision.} -400 -475 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rdivider_top value="\{48.21k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gate_more}
T {divider: replica gates at vdd/2, 7 uA} 120 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=Rdivider_mid value="\{3.571k*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 lab=gate_more}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 lab=gate_less}
T {replica input: 25 mV at 0.70 V, small beside 2nkT/q} 820 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 0 0 0 {name=Rdivider_bottom value="\{48.21k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l5 lab=gate_less}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l6 lab=vss}
T {divider: replica gates at vdd/2, 7 uA} 1520 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 0 0 0 {name=Nreplica_more model=nmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l7 lab=drain_more}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l8 lab=gate_more}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l9 lab=replica_source}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l10 lab=vss}
T {replica pair: slvt as the latch data pair, 0.6 uA a fin} 2220 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nreplica_less model=nmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=drain_less}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=gate_less}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=replica_source}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 lab=vss}
T {replica pair: 48 fins keep its offset near 4 mV against 25 mV} 120 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 200 0 0 {name=Nreplica_tail model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l15 lab=replica_source}
C {devices/lab_pin.sym} 680 200 0 0 {name=l16 lab=vb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l18 lab=vss}
T {replica tail: 6 fins on vb_latch, 60 uA that follows the latch tail} 820 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 200 0 0 {name=Nload_more model=pmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l19 lab=drain_more}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l20 lab=drain_more}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l22 lab=vdd}
T {load diode: 6 fins, pair drains 0.12 V or more above their source} 1520 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 200 0 0 {name=Nload_less model=pmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l23 lab=drain_less}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l24 lab=drain_less}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l26 lab=vdd}
T {load diode: 6 fins, equal to the other side} 2220 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 400 0 0 {name=Ncopy_more model=pmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=unit_gate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l28 lab=drain_more}
C {devices/lab_pin.sym} 20 430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l30 lab=vdd}
T {copy: half of the larger replica current into unit_gate} 120 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 400 0 0 {name=Ncopy_less model=pmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l31 lab=less_gate}
C {devices/lab_pin.sym} 680 400 0 0 {name=l32 lab=drain_less}
C {devices/lab_pin.sym} 720 430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 720 400 0 1 {name=l34 lab=vdd}
T {copy: half of the smaller replica current} 820 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 400 0 0 {name=Nless_diode model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l35 lab=less_gate}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l36 lab=less_gate}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l38 lab=vss}
T {mirror: 8 fins, turns the smaller copy around} 1520 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 400 0 0 {name=Nless_copy model=nmos_lvt nfin=7 l=21n}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l39 lab=unit_gate}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l40 lab=less_gate}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l42 lab=vss}
T {mirror: 7 of 8, so an eighth of the smaller copy stays in the unit} 2220 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nunit_diode_0 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=unit_gate}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=unit_gate}
C {devices/lab_pin.sym} 20 630 0 1 {name=l45 lab=unit_diode_mid}
C {devices/lab_pin.sym} 20 600 0 1 {name=l46 lab=vss}
T {unit diode: 6 fins, two in series like every unit} 120 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 600 0 0 {name=Nunit_diode_1 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l47 lab=unit_diode_mid}
C {devices/lab_pin.sym} 680 600 0 0 {name=l48 lab=unit_gate}
C {devices/lab_pin.sym} 720 630 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l50 lab=vss}
T {unit diode: a unit is 1/12 of the difference plus 1/96 of the smaller current} 820 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 600 0 0 {name=Cunit_gate value="\{50f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l51 lab=unit_gate}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l52 lab=vss}
T {holds unit_gate against the switching of the outputs} 1520 590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 600 0 0 {name=Ninvert_p6 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l53 lab=sign_bar}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l54 lab=trim6}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l56 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 2220 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Ninvert_n6 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l57 lab=sign_bar}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=trim6}
C {devices/lab_pin.sym} 20 830 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l60 lab=vss}
T {static inverter: 1 fin} 120 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 800 0 0 {name=Nunit_half_0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 770 0 1 {name=l61 lab=cell_half}
C {devices/lab_pin.sym} 680 800 0 0 {name=l62 lab=unit_gate}
C {devices/lab_pin.sym} 720 830 0 1 {name=l63 lab=half_mid}
C {devices/lab_pin.sym} 720 800 0 1 {name=l64 lab=vss}
T {half cell: 1 unit, to the set line for a positive code} 820 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 800 0 0 {name=Nunit_half_1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l65 lab=half_mid}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l66 lab=unit_gate}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l68 lab=vss}
T {half cell: lower of the two in series} 1520 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 800 0 0 {name=Nhalf_set model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l69 lab=set}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l70 lab=sign_bar}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l71 lab=cell_half}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l72 lab=vss}
T {switch: 1 fin, gate at a rail} 2220 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1000 0 0 {name=Nhalf_clear model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 lab=clear}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=trim6}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l75 lab=cell_half}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vss}
T {switch: 1 fin, gate at a rail} 120 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1000 0 0 {name=Nset_out model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 720 970 0 1 {name=l77 lab=set_out}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l78 lab=sign_bar}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l79 lab=set}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l80 lab=vss}
T {set line on for a positive code: 48 fins for 127 units} 820 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1000 0 0 {name=Nset_dump model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l82 lab=trim6}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l83 lab=set}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l84 lab=vss}
T {set line to vdd for a negative code} 1520 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1000 0 0 {name=Nclear_out model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l85 lab=clear_out}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l86 lab=trim6}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l87 lab=clear}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l88 lab=vss}
T {clear line on for a negative code} 2220 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1200 0 0 {name=Nclear_dump model=nmos_lvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=sign_bar}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 lab=clear}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=vss}
T {clear line to vdd for a positive code} 120 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1200 0 0 {name=Ntrack_set model=nmos_rvt nfin=32 l=21n}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l94 lab=ckp}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l95 lab=set_out}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l96 lab=vss}
T {clock pair: rvt, into outp while the master tracks} 820 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1200 0 0 {name=Nhold_set model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l98 lab=ckn}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l99 lab=set_out}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l100 lab=vss}
T {clock pair: lvt, to vdd while it holds; rvt against lvt skews it to hold} 1520 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1200 0 0 {name=Ntrack_clear model=nmos_rvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l102 lab=ckp}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l103 lab=clear_out}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l104 lab=vss}
T {clock pair: rvt, into outn while the master tracks} 2220 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Nhold_clear model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l106 lab=ckn}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l107 lab=clear_out}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l108 lab=vss}
T {clock pair: 32 fins a side load both phases equally} 120 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 1400 0 0 {name=Ninvert_p0 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l109 lab=bar0}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l110 lab=trim0}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l112 lab=vdd}
T {static inverter: 1 fin} 820 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1400 0 0 {name=Ninvert_n0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l113 lab=bar0}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l114 lab=trim0}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l116 lab=vss}
T {static inverter: 1 fin} 1520 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1400 0 0 {name=Nunit0_0 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l117 lab=cell0}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l118 lab=unit_gate}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l119 lab=cell0_mid}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l120 lab=vss}
T {bit 0: 2 units, two fins in series a unit} 2220 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1600 0 0 {name=Nunit0_1 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l121 lab=cell0_mid}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 lab=unit_gate}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l124 lab=vss}
T {bit 0: lower of the two in series} 120 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1600 0 0 {name=Nsteer_set0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l125 lab=set}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l126 lab=trim0}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l127 lab=cell0}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l128 lab=vss}
T {switch: 1 fin, to the set line when trim0 is high} 820 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1600 0 0 {name=Nsteer_clear0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l129 lab=clear}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l130 lab=bar0}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l131 lab=cell0}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l132 lab=vss}
T {switch: 1 fin, to the clear line when trim0 is low} 1520 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 1600 0 0 {name=Ninvert_p1 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l133 lab=bar1}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l134 lab=trim1}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l136 lab=vdd}
T {static inverter: 1 fin} 2220 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1800 0 0 {name=Ninvert_n1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l137 lab=bar1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=trim1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l140 lab=vss}
T {static inverter: 1 fin} 120 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1800 0 0 {name=Nunit1_0 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l141 lab=cell1}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l142 lab=unit_gate}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l143 lab=cell1_mid}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l144 lab=vss}
T {bit 1: 4 units, two fins in series a unit} 820 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1800 0 0 {name=Nunit1_1 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l145 lab=cell1_mid}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l146 lab=unit_gate}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l148 lab=vss}
T {bit 1: lower of the two in series} 1520 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1800 0 0 {name=Nsteer_set1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l149 lab=set}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l150 lab=trim1}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l151 lab=cell1}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l152 lab=vss}
T {switch: 1 fin, to the set line when trim1 is high} 2220 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2000 0 0 {name=Nsteer_clear1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l153 lab=clear}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l154 lab=bar1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l155 lab=cell1}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l156 lab=vss}
T {switch: 1 fin, to the clear line when trim1 is low} 120 1990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 2000 0 0 {name=Ninvert_p2 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l157 lab=bar2}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l158 lab=trim2}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l160 lab=vdd}
T {static inverter: 1 fin} 820 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2000 0 0 {name=Ninvert_n2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l161 lab=bar2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l162 lab=trim2}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l164 lab=vss}
T {static inverter: 1 fin} 1520 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2000 0 0 {name=Nunit2_0 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l165 lab=cell2}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l166 lab=unit_gate}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l167 lab=cell2_mid}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l168 lab=vss}
T {bit 2: 8 units, two fins in series a unit} 2220 1990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2200 0 0 {name=Nunit2_1 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l169 lab=cell2_mid}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l170 lab=unit_gate}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l172 lab=vss}
T {bit 2: lower of the two in series} 120 2190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 2200 0 0 {name=Nsteer_set2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l173 lab=set}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l174 lab=trim2}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l175 lab=cell2}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l176 lab=vss}
T {switch: 1 fin, to the set line when trim2 is high} 820 2190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2200 0 0 {name=Nsteer_clear2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l177 lab=clear}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l178 lab=bar2}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l179 lab=cell2}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l180 lab=vss}
T {switch: 1 fin, to the clear line when trim2 is low} 1520 2190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 2200 0 0 {name=Ninvert_p3 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l181 lab=bar3}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l182 lab=trim3}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l184 lab=vdd}
T {static inverter: 1 fin} 2220 2190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2400 0 0 {name=Ninvert_n3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l185 lab=bar3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l186 lab=trim3}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l188 lab=vss}
T {static inverter: 1 fin} 120 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 2400 0 0 {name=Nunit3_0 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l189 lab=cell3}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l190 lab=unit_gate}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l191 lab=cell3_mid}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l192 lab=vss}
T {bit 3: 16 units, two fins in series a unit} 820 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2400 0 0 {name=Nunit3_1 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l193 lab=cell3_mid}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l194 lab=unit_gate}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l196 lab=vss}
T {bit 3: lower of the two in series} 1520 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2400 0 0 {name=Nsteer_set3 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l197 lab=set}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l198 lab=trim3}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l199 lab=cell3}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l200 lab=vss}
T {switch: 2 fins, to the set line when trim3 is high} 2220 2390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2600 0 0 {name=Nsteer_clear3 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l201 lab=clear}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l202 lab=bar3}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l203 lab=cell3}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l204 lab=vss}
T {switch: 2 fins, to the clear line when trim3 is low} 120 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 2600 0 0 {name=Ninvert_p4 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l205 lab=bar4}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l206 lab=trim4}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l208 lab=vdd}
T {static inverter: 1 fin} 820 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2600 0 0 {name=Ninvert_n4 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l209 lab=bar4}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l210 lab=trim4}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l212 lab=vss}
T {static inverter: 1 fin} 1520 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 2600 0 0 {name=Nunit4_0 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2120 2570 0 1 {name=l213 lab=cell4}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l214 lab=unit_gate}
C {devices/lab_pin.sym} 2120 2630 0 1 {name=l215 lab=cell4_mid}
C {devices/lab_pin.sym} 2120 2600 0 1 {name=l216 lab=vss}
T {bit 4: 32 units, two fins in series a unit} 2220 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2800 0 0 {name=Nunit4_1 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l217 lab=cell4_mid}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l218 lab=unit_gate}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l220 lab=vss}
T {bit 4: lower of the two in series} 120 2790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 2800 0 0 {name=Nsteer_set4 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l221 lab=set}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l222 lab=trim4}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l223 lab=cell4}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l224 lab=vss}
T {switch: 4 fins, to the set line when trim4 is high} 820 2790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2800 0 0 {name=Nsteer_clear4 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l225 lab=clear}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l226 lab=bar4}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l227 lab=cell4}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l228 lab=vss}
T {switch: 4 fins, to the clear line when trim4 is low} 1520 2790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 2800 0 0 {name=Ninvert_p5 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 2770 0 1 {name=l229 lab=bar5}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l230 lab=trim5}
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 2120 2800 0 1 {name=l232 lab=vdd}
T {static inverter: 1 fin} 2220 2790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 3000 0 0 {name=Ninvert_n5 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l233 lab=bar5}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l234 lab=trim5}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l236 lab=vss}
T {static inverter: 1 fin} 120 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 3000 0 0 {name=Nunit5_0 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l237 lab=cell5}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l238 lab=unit_gate}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l239 lab=cell5_mid}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l240 lab=vss}
T {bit 5: 64 units, two fins in series a unit} 820 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 3000 0 0 {name=Nunit5_1 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l241 lab=cell5_mid}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l242 lab=unit_gate}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l244 lab=vss}
T {bit 5: lower of the two in series} 1520 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 3000 0 0 {name=Nsteer_set5 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l245 lab=set}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l246 lab=trim5}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l247 lab=cell5}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l248 lab=vss}
T {switch: 8 fins, to the set line when trim5 is high} 2220 2990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 3200 0 0 {name=Nsteer_clear5 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l249 lab=clear}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l250 lab=bar5}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l251 lab=cell5}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l252 lab=vss}
T {switch: 8 fins, to the clear line when trim5 is low} 120 3190 0 0 0.2 0.2 {}
