v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=dac0}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=dac1}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=dac2}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=dac4}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=dac5}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=dac6}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=dac7}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=up0}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=up1}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=up2}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=up3}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=dn0}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=dn1}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=dn2}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=dn3}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=ctrl}
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=vb}
C {devices/iopin.sym} -400 -40 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p20 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference sink: 2 fins, 10 uA from vb} 60 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=fold}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=fold}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {fold diode: 2 fins at 10 uA} 460 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vbits}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=fold}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {fold mirror 1:1} 860 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vbits}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbits}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {bit diode: 64 fins set the LSB near 0.16 uA a fin} 1260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=bit0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbits}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {bit 0: 1 fins of the LSB unit} 1660 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=sum}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=dac0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=bit0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {switch: 2 fins, tiny current} 2060 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 160 0 0 {name=N7 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 lab=bit1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 lab=vbits}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {bit 1: 2 fins of the LSB unit} 60 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 160 0 0 {name=N8 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 lab=sum}
C {devices/lab_pin.sym} 380 160 0 0 {name=l30 lab=dac1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l31 lab=bit1}
C {devices/lab_pin.sym} 420 160 0 0 {name=l32 lab=vss}
T {switch: 2 fins, tiny current} 460 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 160 0 0 {name=N9 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l33 lab=bit2}
C {devices/lab_pin.sym} 780 160 0 0 {name=l34 lab=vbits}
C {devices/lab_pin.sym} 820 190 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l36 lab=vss}
T {bit 2: 4 fins of the LSB unit} 860 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 160 0 0 {name=N10 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l37 lab=sum}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l38 lab=dac2}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l39 lab=bit2}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l40 lab=vss}
T {switch: 2 fins, tiny current} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 160 0 0 {name=N11 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l41 lab=bit3}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l42 lab=vbits}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l44 lab=vss}
T {bit 3: 8 fins of the LSB unit} 1660 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 160 0 0 {name=N12 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l45 lab=sum}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l46 lab=dac3}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l47 lab=bit3}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l48 lab=vss}
T {switch: 2 fins, tiny current} 2060 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 320 0 0 {name=N13 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l49 lab=bit4}
C {devices/lab_pin.sym} -20 320 0 0 {name=l50 lab=vbits}
C {devices/lab_pin.sym} 20 350 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l52 lab=vss}
T {bit 4: 16 fins of the LSB unit} 60 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 320 0 0 {name=N14 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l53 lab=sum}
C {devices/lab_pin.sym} 380 320 0 0 {name=l54 lab=dac4}
C {devices/lab_pin.sym} 420 350 0 0 {name=l55 lab=bit4}
C {devices/lab_pin.sym} 420 320 0 0 {name=l56 lab=vss}
T {switch: 2 fins, tiny current} 460 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 320 0 0 {name=N15 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 820 290 0 0 {name=l57 lab=bit5}
C {devices/lab_pin.sym} 780 320 0 0 {name=l58 lab=vbits}
C {devices/lab_pin.sym} 820 350 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=l60 lab=vss}
T {bit 5: 32 fins of the LSB unit} 860 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 320 0 0 {name=N16 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l61 lab=sum}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l62 lab=dac5}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l63 lab=bit5}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l64 lab=vss}
T {switch: 2 fins, tiny current} 1260 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 320 0 0 {name=N17 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l65 lab=bit6}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l66 lab=vbits}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l68 lab=vss}
T {bit 6: 64 fins of the LSB unit} 1660 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 320 0 0 {name=N18 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l69 lab=sum}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l70 lab=dac6}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l71 lab=bit6}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l72 lab=vss}
T {switch: 2 fins, tiny current} 2060 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 480 0 0 {name=N19 model=nmos_lvt nfin=128 l=21n}
C {devices/lab_pin.sym} 20 450 0 0 {name=l73 lab=bit7}
C {devices/lab_pin.sym} -20 480 0 0 {name=l74 lab=vbits}
C {devices/lab_pin.sym} 20 510 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l76 lab=vss}
T {bit 7: 128 fins of the LSB unit} 60 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 480 0 0 {name=N20 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 450 0 0 {name=l77 lab=sum}
C {devices/lab_pin.sym} 380 480 0 0 {name=l78 lab=dac7}
C {devices/lab_pin.sym} 420 510 0 0 {name=l79 lab=bit7}
C {devices/lab_pin.sym} 420 480 0 0 {name=l80 lab=vss}
T {switch: 2 fins, tiny current} 460 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 480 0 0 {name=N21 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 820 450 0 0 {name=l81 lab=sum}
C {devices/lab_pin.sym} 780 480 0 0 {name=l82 lab=vbits}
C {devices/lab_pin.sym} 820 510 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 480 0 0 {name=l84 lab=vss}
T {offset: 16 fins keep current for the dn units at code 0} 860 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 480 0 0 {name=N22 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l85 lab=up0unit}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l86 lab=vbits}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l88 lab=vss}
T {up unit: 2 fins for 0.1 % of frequency} 1260 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 480 0 0 {name=N23 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l89 lab=sum}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l90 lab=up0}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l91 lab=up0unit}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l92 lab=vss}
T {switch: 2 fins, tiny current} 1660 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 480 0 0 {name=N24 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l93 lab=dn0unit}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l94 lab=vbits}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l96 lab=vss}
T {dn unit: 2 fins take 0.1 % of frequency from ctrl} 2060 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 640 0 0 {name=N25 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 0 {name=l97 lab=ctrl}
C {devices/lab_pin.sym} -20 640 0 0 {name=l98 lab=dn0}
C {devices/lab_pin.sym} 20 670 0 0 {name=l99 lab=dn0unit}
C {devices/lab_pin.sym} 20 640 0 0 {name=l100 lab=vss}
T {switch: 2 fins, tiny current} 60 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 640 0 0 {name=N26 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 610 0 0 {name=l101 lab=up1unit}
C {devices/lab_pin.sym} 380 640 0 0 {name=l102 lab=vbits}
C {devices/lab_pin.sym} 420 670 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l104 lab=vss}
T {up unit: 2 fins for 0.1 % of frequency} 460 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 640 0 0 {name=N27 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 820 610 0 0 {name=l105 lab=sum}
C {devices/lab_pin.sym} 780 640 0 0 {name=l106 lab=up1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l107 lab=up1unit}
C {devices/lab_pin.sym} 820 640 0 0 {name=l108 lab=vss}
T {switch: 2 fins, tiny current} 860 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 640 0 0 {name=N28 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l109 lab=dn1unit}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l110 lab=vbits}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l112 lab=vss}
T {dn unit: 2 fins take 0.1 % of frequency from ctrl} 1260 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 640 0 0 {name=N29 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l113 lab=ctrl}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l114 lab=dn1}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l115 lab=dn1unit}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l116 lab=vss}
T {switch: 2 fins, tiny current} 1660 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 640 0 0 {name=N30 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l117 lab=up2unit}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l118 lab=vbits}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l120 lab=vss}
T {up unit: 2 fins for 0.1 % of frequency} 2060 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=N31 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 770 0 0 {name=l121 lab=sum}
C {devices/lab_pin.sym} -20 800 0 0 {name=l122 lab=up2}
C {devices/lab_pin.sym} 20 830 0 0 {name=l123 lab=up2unit}
C {devices/lab_pin.sym} 20 800 0 0 {name=l124 lab=vss}
T {switch: 2 fins, tiny current} 60 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 800 0 0 {name=N32 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 770 0 0 {name=l125 lab=dn2unit}
C {devices/lab_pin.sym} 380 800 0 0 {name=l126 lab=vbits}
C {devices/lab_pin.sym} 420 830 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l128 lab=vss}
T {dn unit: 2 fins take 0.1 % of frequency from ctrl} 460 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 800 0 0 {name=N33 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 820 770 0 0 {name=l129 lab=ctrl}
C {devices/lab_pin.sym} 780 800 0 0 {name=l130 lab=dn2}
C {devices/lab_pin.sym} 820 830 0 0 {name=l131 lab=dn2unit}
C {devices/lab_pin.sym} 820 800 0 0 {name=l132 lab=vss}
T {switch: 2 fins, tiny current} 860 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 800 0 0 {name=N34 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l133 lab=up3unit}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l134 lab=vbits}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l136 lab=vss}
T {up unit: 2 fins for 0.1 % of frequency} 1260 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 800 0 0 {name=N35 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l137 lab=sum}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l138 lab=up3}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l139 lab=up3unit}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l140 lab=vss}
T {switch: 2 fins, tiny current} 1660 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 800 0 0 {name=N36 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l141 lab=dn3unit}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l142 lab=vbits}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l144 lab=vss}
T {dn unit: 2 fins take 0.1 % of frequency from ctrl} 2060 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 960 0 0 {name=N37 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 0 {name=l145 lab=ctrl}
C {devices/lab_pin.sym} -20 960 0 0 {name=l146 lab=dn3}
C {devices/lab_pin.sym} 20 990 0 0 {name=l147 lab=dn3unit}
C {devices/lab_pin.sym} 20 960 0 0 {name=l148 lab=vss}
T {switch: 2 fins, tiny current} 60 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 960 0 0 {name=N38 model=pmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 420 930 0 0 {name=l149 lab=sum}
C {devices/lab_pin.sym} 380 960 0 0 {name=l150 lab=sum}
C {devices/lab_pin.sym} 420 990 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l152 lab=vdd}
T {sum diode: 8 fins up to 45 uA} 460 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 800 960 0 0 {name=N39 model=pmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 820 930 0 0 {name=l153 lab=ctrl}
C {devices/lab_pin.sym} 780 960 0 0 {name=l154 lab=sum}
C {devices/lab_pin.sym} 820 990 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 820 960 0 0 {name=l156 lab=vdd}
T {sum mirror 1:1 into ctrl} 860 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 960 0 0 {name=N40 model=nmos_lvt nfin=12 l=21n}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l157 lab=ctrl}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l158 lab=ctrl}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l160 lab=vss}
T {ctrl diode: 12 fins, mirrored by the 45 DAC tail fins of the ring} 1260 910 0 0 0.2 0.2 {}
