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
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=vb}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
T {Trim DAC, 7 bits two's complement, every unit always steered to outp or outn} -400 -600 0 0 0.25 0.25 {}
T {The differential current into outp less outn is (2 code + 1) units, so code 0 leaves half an LSB.} -400 -570 0 0 0.25 0.25 {}
T {A positive code pulls the master's qp down and raises the decision threshold of dp - dn.} -400 -545 0 0 0.25 0.25 {}
T {The unit follows vb_latch, so its drop across the master's loads holds at every corner.} -400 -520 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=Nreference_top model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=reference}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=reference_mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference: two vb_latch fins in series, about 9 uA that follows the load resistors} 120 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 0 0 0 {name=Nreference_bottom model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=reference_mid}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {reference: two vb_latch fins in series, about 9 uA that follows the load resistors} 820 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 0 0 0 {name=Nreference_load model=pmos_lvt nfin=5 l=21n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=reference}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=reference}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {PMOS diode: 5 fins for the 5:1 copy, LSB 1.1 to 2.1 mV over the corners} 1520 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 0 0 0 {name=Nreference_copy model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=unit_gate}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=reference}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
T {PMOS copy: 1 fin, a fifth of the reference} 2220 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nunit_diode model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=unit_gate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=unit_gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {unit diode: 2 fins, sets one unit a fin in the binary cells} 120 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 200 0 0 {name=Nunit0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l21 lab=cell0}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=unit_gate}
C {devices/lab_pin.sym} 720 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
T {bit 0: 1 unit, steered to outp when trim0 is high} 820 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 200 0 0 {name=Nsteer_p0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=trim0}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l27 lab=cell0}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l28 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 1520 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 200 0 0 {name=Nsteer_n0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l30 lab=trim0_bar}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l31 lab=cell0}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l32 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 2220 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 400 0 0 {name=Ninvert_p0 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=trim0_bar}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=trim0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 120 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 400 0 0 {name=Ninvert_n0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l37 lab=trim0_bar}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=trim0}
C {devices/lab_pin.sym} 720 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l40 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 820 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 400 0 0 {name=Nunit1 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l41 lab=cell1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=unit_gate}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l44 lab=vss}
T {bit 1: 2 units, steered to outp when trim1 is high} 1520 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 400 0 0 {name=Nsteer_p1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=trim1}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l47 lab=cell1}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l48 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 2220 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nsteer_n1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=trim1_bar}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=cell1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 120 590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 600 0 0 {name=Ninvert_p1 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l53 lab=trim1_bar}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=trim1}
C {devices/lab_pin.sym} 720 630 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l56 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 820 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 600 0 0 {name=Ninvert_n1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l57 lab=trim1_bar}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=trim1}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l60 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 1520 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 600 0 0 {name=Nunit2 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l61 lab=cell2}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 lab=unit_gate}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l64 lab=vss}
T {bit 2: 4 units, steered to outp when trim2 is high} 2220 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Nsteer_p2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=trim2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=cell2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 120 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 800 0 0 {name=Nsteer_n2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 770 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 680 800 0 0 {name=l70 lab=trim2_bar}
C {devices/lab_pin.sym} 720 830 0 1 {name=l71 lab=cell2}
C {devices/lab_pin.sym} 720 800 0 1 {name=l72 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 820 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 800 0 0 {name=Ninvert_p2 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l73 lab=trim2_bar}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l74 lab=trim2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l76 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 1520 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 800 0 0 {name=Ninvert_n2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l77 lab=trim2_bar}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l78 lab=trim2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l80 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 2220 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1000 0 0 {name=Nunit3 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=cell3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=unit_gate}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {bit 3: 8 units, steered to outp when trim3 is high} 120 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1000 0 0 {name=Nsteer_p3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 970 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l86 lab=trim3}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l87 lab=cell3}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l88 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 820 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1000 0 0 {name=Nsteer_n3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l90 lab=trim3_bar}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l91 lab=cell3}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l92 lab=vss}
T {switch: 1 fin, gate at a rail, drop under 50 mV} 1520 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 1000 0 0 {name=Ninvert_p3 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l93 lab=trim3_bar}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l94 lab=trim3}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l96 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 2220 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1200 0 0 {name=Ninvert_n3 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=trim3_bar}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=trim3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 120 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1200 0 0 {name=Nunit4 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l101 lab=cell4}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l102 lab=unit_gate}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l104 lab=vss}
T {bit 4: 16 units, steered to outp when trim4 is high} 820 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1200 0 0 {name=Nsteer_p4 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l106 lab=trim4}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l107 lab=cell4}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l108 lab=vss}
T {switch: 2 fins, gate at a rail, drop under 50 mV} 1520 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1200 0 0 {name=Nsteer_n4 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l110 lab=trim4_bar}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l111 lab=cell4}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l112 lab=vss}
T {switch: 2 fins, gate at a rail, drop under 50 mV} 2220 1190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1400 0 0 {name=Ninvert_p4 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=trim4_bar}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=trim4}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 120 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1400 0 0 {name=Ninvert_n4 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l117 lab=trim4_bar}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l118 lab=trim4}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l120 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 820 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1400 0 0 {name=Nunit5 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l121 lab=cell5}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l122 lab=unit_gate}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l124 lab=vss}
T {bit 5: 32 units, steered to outp when trim5 is high} 1520 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1400 0 0 {name=Nsteer_p5 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l125 lab=outp}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l126 lab=trim5}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l127 lab=cell5}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l128 lab=vss}
T {switch: 4 fins, gate at a rail, drop under 50 mV} 2220 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1600 0 0 {name=Nsteer_n5 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=outn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=trim5_bar}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 lab=cell5}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=vss}
T {switch: 4 fins, gate at a rail, drop under 50 mV} 120 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 1600 0 0 {name=Ninvert_p5 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l133 lab=trim5_bar}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l134 lab=trim5}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l136 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 820 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1600 0 0 {name=Ninvert_n5 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l137 lab=trim5_bar}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l138 lab=trim5}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l140 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 1520 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1600 0 0 {name=Nunit6 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l141 lab=cell6}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l142 lab=unit_gate}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l144 lab=vss}
T {sign cell: 64 units, steered to outn when trim6 is high} 2220 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1800 0 0 {name=Nsteer_p6 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=trim6_bar}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 lab=cell6}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {switch: 8 fins, gate at a rail, drop under 50 mV} 120 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1800 0 0 {name=Nsteer_n6 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l149 lab=outn}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l150 lab=trim6}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l151 lab=cell6}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l152 lab=vss}
T {switch: 8 fins, gate at a rail, drop under 50 mV} 820 1790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 1800 0 0 {name=Ninvert_p6 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l153 lab=trim6_bar}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l154 lab=trim6}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l156 lab=vdd}
T {static inverter: 1 fin, the code never toggles in use} 1520 1790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1800 0 0 {name=Ninvert_n6 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l157 lab=trim6_bar}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l158 lab=trim6}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l160 lab=vss}
T {static inverter: 1 fin, the code never toggles in use} 2220 1790 0 0 0.2 0.2 {}
