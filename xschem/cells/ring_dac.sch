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
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=dac8}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=dac9}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=ref}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=sink}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {Ring DAC: a resistor network from s to vss, held at the reference voltage by the amplifier,} -400 -600 0 0 0.2 0.2 {}
T {so the current through the pass device into sink is the reference current times a resistor ratio.} -400 -570 0 0 0.2 0.2 {}
T {The 7 low bits are binary resistors, the 3 top bits switch seven equal unary resistors} -400 -540 0 0 0.2 0.2 {}
T {through series and parallel switches, so a carry swaps exact resistors and only switch resistance.} -400 -510 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=Rbias value="\{5k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bias}
T {amplifier bias: about 80 uA} 60 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 0 0 0 {name=Nbias model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=bias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {amplifier bias diode} 460 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 0 0 0 {name=Ntail model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=common}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=bias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {first stage tail, equal to the bias} 860 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 0 0 0 {name=Nreference model=nmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=first}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=ref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=common}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {input: 1600 fins, 0.7 mV of offset is 0.3 % of the current} 1260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 0 0 0 {name=Nsense model=nmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l15 lab=mirror}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=s}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=common}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {input: 1600 fins, matched} 1660 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2000 0 0 0 {name=Nmirror model=pmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=mirror}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {mirror: 1600 fins, so its mismatch stays under the inputs'} 2060 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 160 0 0 {name=Nload model=pmos_lvt nfin=1600 l=21n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l23 lab=first}
C {devices/lab_pin.sym} -20 160 0 0 {name=l24 lab=mirror}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vdd}
T {mirror: 1600 fins} 60 110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 160 0 0 {name=Ndrive model=pmos_lvt nfin=3200 l=21n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 380 160 0 0 {name=l28 lab=first}
C {devices/lab_pin.sym} 420 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l30 lab=vdd}
T {second stage: density of the mirror at the tail current} 460 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 160 0 0 {name=Nsink model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 780 160 0 0 {name=l32 lab=bias}
C {devices/lab_pin.sym} 820 190 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l34 lab=vss}
T {second stage sink} 860 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 160 0 0 {name=Ccompensate value="\{100f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l36 lab=first}
T {Miller capacitor: 100 fF} 1260 110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 160 0 0 {name=Npass model=nmos_lvt nfin=200 l=21n}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l37 lab=sink}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l38 lab=gate}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l39 lab=s}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l40 lab=vss}
T {pass device: 200 fins, source follower with 0.1 V or more across it} 1660 110 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 160 0 0 {name=Rfloor value="\{0.915751k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l42 lab=vss}
T {floor: 273 uA at code 0 from 0.25 V, the ring runs at every corner} 2060 110 0 0 0.2 0.2 {}
C {devices/res.sym} 0 320 0 0 {name=Rbit0 value="\{1831.5k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l43 lab=s}
C {devices/lab_pin.sym} 0 350 0 0 {name=l44 lab=bit0}
T {bit 0: 1 LSB of 0.05 % of the code-0 current} 60 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 320 0 0 {name=Nbit0 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 420 290 0 0 {name=l45 lab=bit0}
C {devices/lab_pin.sym} 380 320 0 0 {name=l46 lab=dac0}
C {devices/lab_pin.sym} 420 350 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l48 lab=vss}
T {bit switch: under 1 % of its resistor} 460 270 0 0 0.2 0.2 {}
C {devices/res.sym} 800 320 0 0 {name=Rbit1 value="\{915.751k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 800 350 0 0 {name=l50 lab=bit1}
T {bit 1: 2 LSB of 0.05 % of the code-0 current} 860 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 320 0 0 {name=Nbit1 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l51 lab=bit1}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l52 lab=dac1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l54 lab=vss}
T {bit switch: under 1 % of its resistor} 1260 270 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 320 0 0 {name=Rbit2 value="\{457.875k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l55 lab=s}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l56 lab=bit2}
T {bit 2: 4 LSB of 0.05 % of the code-0 current} 1660 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 320 0 0 {name=Nbit2 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l57 lab=bit2}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l58 lab=dac2}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l60 lab=vss}
T {bit switch: under 1 % of its resistor} 2060 270 0 0 0.2 0.2 {}
C {devices/res.sym} 0 480 0 0 {name=Rbit3 value="\{228.938k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l61 lab=s}
C {devices/lab_pin.sym} 0 510 0 0 {name=l62 lab=bit3}
T {bit 3: 8 LSB of 0.05 % of the code-0 current} 60 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 480 0 0 {name=Nbit3 model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 420 450 0 0 {name=l63 lab=bit3}
C {devices/lab_pin.sym} 380 480 0 0 {name=l64 lab=dac3}
C {devices/lab_pin.sym} 420 510 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l66 lab=vss}
T {bit switch: under 1 % of its resistor} 460 430 0 0 0.2 0.2 {}
C {devices/res.sym} 800 480 0 0 {name=Rbit4 value="\{114.469k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l67 lab=s}
C {devices/lab_pin.sym} 800 510 0 0 {name=l68 lab=bit4}
T {bit 4: 16 LSB of 0.05 % of the code-0 current} 860 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 480 0 0 {name=Nbit4 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l69 lab=bit4}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l70 lab=dac4}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l72 lab=vss}
T {bit switch: under 1 % of its resistor} 1260 430 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 480 0 0 {name=Rbit5 value="\{57.2344k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l73 lab=s}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l74 lab=bit5}
T {bit 5: 32 LSB of 0.05 % of the code-0 current} 1660 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 480 0 0 {name=Nbit5 model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l75 lab=bit5}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l76 lab=dac5}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l78 lab=vss}
T {bit switch: under 1 % of its resistor} 2060 430 0 0 0.2 0.2 {}
C {devices/res.sym} 0 640 0 0 {name=Rbit6 value="\{28.6172k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l79 lab=s}
C {devices/lab_pin.sym} 0 670 0 0 {name=l80 lab=bit6}
T {bit 6: 64 LSB of 0.05 % of the code-0 current} 60 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 640 0 0 {name=Nbit6 model=nmos_lvt nfin=16 l=21n}
C {devices/lab_pin.sym} 420 610 0 0 {name=l81 lab=bit6}
C {devices/lab_pin.sym} 380 640 0 0 {name=l82 lab=dac6}
C {devices/lab_pin.sym} 420 670 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l84 lab=vss}
T {bit switch: under 1 % of its resistor} 460 590 0 0 0.2 0.2 {}
C {devices/res.sym} 800 640 0 0 {name=Runit1 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l85 lab=s}
C {devices/lab_pin.sym} 800 670 0 0 {name=l86 lab=unit1}
T {unary cell 1: 128 LSB, on while the top bits count 1 or more} 860 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 640 0 0 {name=Nunit1_00 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l87 lab=unit1}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l88 lab=dac9}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l90 lab=vss}
T {cell 1 switch: 32 fins, about 1 % of the cell} 1260 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 640 0 0 {name=Nunit1_10 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l91 lab=unit1}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l92 lab=dac8}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l94 lab=vss}
T {cell 1 switch: 32 fins, about 1 % of the cell} 1660 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 640 0 0 {name=Nunit1_20 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l95 lab=unit1}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l96 lab=dac7}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l98 lab=vss}
T {cell 1 switch: 32 fins, about 1 % of the cell} 2060 590 0 0 0.2 0.2 {}
C {devices/res.sym} 0 800 0 0 {name=Runit2 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l99 lab=s}
C {devices/lab_pin.sym} 0 830 0 0 {name=l100 lab=unit2}
T {unary cell 2: 128 LSB, on while the top bits count 2 or more} 60 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 800 0 0 {name=Nunit2_00 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 lab=unit2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=dac9}
C {devices/lab_pin.sym} 420 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
T {cell 2 switch: 32 fins, about 1 % of the cell} 460 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 800 0 0 {name=Nunit2_10 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 820 770 0 0 {name=l105 lab=unit2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 lab=dac8}
C {devices/lab_pin.sym} 820 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {cell 2 switch: 32 fins, about 1 % of the cell} 860 750 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 800 0 0 {name=Runit3 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l109 lab=s}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l110 lab=unit3}
T {unary cell 3: 128 LSB, on while the top bits count 3 or more} 1260 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 800 0 0 {name=Nunit3_00 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l111 lab=unit3}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l112 lab=dac9}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l114 lab=vss}
T {cell 3 switch: 32 fins, about 1 % of the cell} 1660 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 800 0 0 {name=Nunit3_10 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l115 lab=unit3}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l116 lab=dac8}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l117 lab=unit3_10}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l118 lab=vss}
T {cell 3 switch: 64 fins, about 1 % of the cell} 2060 750 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 960 0 0 {name=Nunit3_11 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 20 930 0 0 {name=l119 lab=unit3_10}
C {devices/lab_pin.sym} -20 960 0 0 {name=l120 lab=dac7}
C {devices/lab_pin.sym} 20 990 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l122 lab=vss}
T {cell 3 switch: 64 fins, about 1 % of the cell} 60 910 0 0 0.2 0.2 {}
C {devices/res.sym} 400 960 0 0 {name=Runit4 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l123 lab=s}
C {devices/lab_pin.sym} 400 990 0 0 {name=l124 lab=unit4}
T {unary cell 4: 128 LSB, on while the top bits count 4 or more} 460 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 960 0 0 {name=Nunit4_00 model=nmos_lvt nfin=32 l=21n}
C {devices/lab_pin.sym} 820 930 0 0 {name=l125 lab=unit4}
C {devices/lab_pin.sym} 780 960 0 0 {name=l126 lab=dac9}
C {devices/lab_pin.sym} 820 990 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l128 lab=vss}
T {cell 4 switch: 32 fins, about 1 % of the cell} 860 910 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 960 0 0 {name=Runit5 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l129 lab=s}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l130 lab=unit5}
T {unary cell 5: 128 LSB, on while the top bits count 5 or more} 1260 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 960 0 0 {name=Nunit5_top model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l131 lab=unit5}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l132 lab=dac9}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l133 lab=unit5_mid}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l134 lab=vss}
T {cell 5 switch: top bit in series} 1660 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 960 0 0 {name=Nunit5_b model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l135 lab=unit5_mid}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l136 lab=dac8}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l138 lab=vss}
T {cell 5 switch: with either lower bit} 2060 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1120 0 0 {name=Nunit5_c model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l139 lab=unit5_mid}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l140 lab=dac7}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l142 lab=vss}
T {cell 5 switch: with either lower bit} 60 1070 0 0 0.2 0.2 {}
C {devices/res.sym} 400 1120 0 0 {name=Runit6 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l143 lab=s}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l144 lab=unit6}
T {unary cell 6: 128 LSB, on while the top bits count 6 or more} 460 1070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 1120 0 0 {name=Nunit6_00 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l145 lab=unit6}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l146 lab=dac9}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l147 lab=unit6_00}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l148 lab=vss}
T {cell 6 switch: 64 fins, about 1 % of the cell} 860 1070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1120 0 0 {name=Nunit6_01 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l149 lab=unit6_00}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l150 lab=dac8}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l152 lab=vss}
T {cell 6 switch: 64 fins, about 1 % of the cell} 1260 1070 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 1120 0 0 {name=Runit7 value="\{14.3086k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l153 lab=s}
C {devices/lab_pin.sym} 1600 1150 0 0 {name=l154 lab=unit7}
T {unary cell 7: 128 LSB, on while the top bits count 7 or more} 1660 1070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2000 1120 0 0 {name=Nunit7_00 model=nmos_lvt nfin=96 l=21n}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l155 lab=unit7}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l156 lab=dac9}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l157 lab=unit7_00}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l158 lab=vss}
T {cell 7 switch: 96 fins, about 1 % of the cell} 2060 1070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1280 0 0 {name=Nunit7_01 model=nmos_lvt nfin=96 l=21n}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l159 lab=unit7_00}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l160 lab=dac8}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l161 lab=unit7_01}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l162 lab=vss}
T {cell 7 switch: 96 fins, about 1 % of the cell} 60 1230 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 1280 0 0 {name=Nunit7_02 model=nmos_lvt nfin=96 l=21n}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l163 lab=unit7_01}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l164 lab=dac7}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l166 lab=vss}
T {cell 7 switch: 96 fins, about 1 % of the cell} 460 1230 0 0 0.2 0.2 {}
