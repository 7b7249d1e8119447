v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=vb_ctle}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=vb_latch}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vb_ring}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rreference_top value="\{1.8k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=ref_tap}
T {reference: 6.8k in two parts holds iref near 0.34 V, where the diode it replaces held it} 100 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 350 0 0 0 {name=Rreference_bottom value="\{5k*res_scale\}" m=1}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l3 lab=ref_tap}
C {devices/lab_pin.sym} 350 30 0 1 {name=l4 lab=vss}
T {ring reference: 0.25 V times res_scale, the ring DAC divides it by its own resistors} 450 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=Rring value="\{20k*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l5 lab=ref_tap}
C {devices/lab_pin.sym} 700 30 0 1 {name=l6 lab=vb_ring}
C {devices/capa.sym} 1400 0 0 0 {name=Cring value="\{1p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l7 lab=vb_ring}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l8 lab=vss}
C {devices/res.sym} 2100 0 0 0 {name=Rdivider_top value="\{21k*res_scale\}" m=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l10 lab=cm07}
C {devices/res.sym} 0 200 0 0 {name=Rdivider_mid value="\{9k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l11 lab=cm07}
C {devices/lab_pin.sym} 0 230 0 1 {name=l12 lab=swing_ref}
C {devices/res.sym} 700 200 0 0 {name=Rdivider_bottom value="\{39k*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l13 lab=leak_gate}
C {devices/lab_pin.sym} 700 230 0 1 {name=l14 lab=vss}
C {devices/res.sym} 1400 200 0 0 {name=Rreplica_ctle value="\{3.75k*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l16 lab=load_ctle}
C {devices/nfet.sym} 2100 200 0 0 {name=Nstack_ctle model=nmos_slvt nfin=34 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l17 lab=load_ctle}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l18 lab=cm07}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l19 lab=drain_ctle}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l20 lab=vss}
T {CTLE pair copy: 34 fins, 8.4 per tail fin as in stage 1} 2200 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 400 0 0 {name=Ntail_ctle model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=drain_ctle}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=vb_ctle}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {replica tail: 4 fins, 80 uA against 3.75k} 100 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 400 0 0 {name=Nota_tail_ctle model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l25 lab=ota_tail_ctle}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 lab=vss}
T {amplifier tail: 10 uA from the reference} 800 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 400 0 0 {name=Nsense_ref_ctle model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l29 lab=mirror_ctle}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l30 lab=swing_ref}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l31 lab=ota_tail_ctle}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l32 lab=vss}
T {input pair: slvt for 0.38 V common mode} 1500 390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 400 0 0 {name=Nsense_ctle model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l33 lab=drive_ctle}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l34 lab=load_ctle}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l35 lab=ota_tail_ctle}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l36 lab=vss}
T {input pair: slvt for 0.38 V common mode} 2200 390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 600 0 0 {name=Nmirror_ctle model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=mirror_ctle}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=mirror_ctle}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {mirror load: 5 uA a side} 100 590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 600 0 0 {name=Nmirror_out_ctle model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l41 lab=drive_ctle}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 lab=mirror_ctle}
C {devices/lab_pin.sym} 720 630 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 lab=vdd}
T {mirror load: 5 uA a side} 800 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 600 0 0 {name=Ccomp_ctle value="\{500f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l45 lab=drive_ctle}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l46 lab=vdd}
C {devices/pfet.sym} 2100 600 0 0 {name=Ndrive_ctle model=pmos_slvt nfin=16 l=21n}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l47 lab=vb_ctle}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l48 lab=drive_ctle}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l50 lab=vdd}
T {driver: 16 fins, bias up to 0.56 V with 0.1 V across it} 2200 590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=Ndiode_ctle model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 lab=vb_ctle}
C {devices/lab_pin.sym} -20 800 0 0 {name=l52 lab=vb_ctle}
C {devices/lab_pin.sym} 20 830 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l54 lab=vss}
T {bias diode: 1 fin rvt, few uA near the rail so the driver keeps gain} 100 790 0 0 0.2 0.2 {}
C {devices/res.sym} 700 800 0 0 {name=Rreplica_latch value="\{3.75k*res_scale\}" m=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 700 830 0 1 {name=l56 lab=load_latch}
C {devices/nfet.sym} 1400 800 0 0 {name=Nstack_latch model=nmos_slvt nfin=11 l=21n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 lab=load_latch}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 lab=switch_latch}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 lab=vss}
T {cross pair copy: 11 fins, a fifth of one side, gate at vdd like the on side's gate in hold} 1500 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 800 0 0 {name=Ntail_latch model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l61 lab=drain_latch}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l62 lab=vb_latch}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l64 lab=vss}
T {replica tail: 8 fins, a fifth of the latch tail, 80 uA against 3.75k} 2200 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1000 0 0 {name=Nota_tail_latch model=nmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 lab=ota_tail_latch}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
T {amplifier tail: 10 uA from the reference} 100 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1000 0 0 {name=Nsense_ref_latch model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 970 0 1 {name=l69 lab=mirror_latch}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l70 lab=swing_ref}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l71 lab=ota_tail_latch}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l72 lab=vss}
T {input pair: slvt for 0.38 V common mode} 800 990 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1000 0 0 {name=Nsense_latch model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l73 lab=drive_latch}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l74 lab=load_latch}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l75 lab=ota_tail_latch}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l76 lab=vss}
T {input pair: slvt for 0.38 V common mode} 1500 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 1000 0 0 {name=Nmirror_latch model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l77 lab=mirror_latch}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l78 lab=mirror_latch}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l80 lab=vdd}
T {mirror load: 5 uA a side} 2200 990 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1200 0 0 {name=Nmirror_out_latch model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=drive_latch}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=mirror_latch}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=vdd}
T {mirror load: 5 uA a side} 100 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1200 0 0 {name=Ccomp_latch value="\{500f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l85 lab=drive_latch}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l86 lab=vdd}
C {devices/pfet.sym} 1400 1200 0 0 {name=Ndrive_latch model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l87 lab=vb_latch}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l88 lab=drive_latch}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l90 lab=vdd}
T {driver: 4 fins lvt at the mirror's density, so the amplifier output sits at its diode level} 1500 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1200 0 0 {name=Ndiode_latch model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l91 lab=vb_latch}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l92 lab=vb_latch}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l94 lab=vss}
T {bias diode: 1 fin lvt, about 10 uA at vb_latch, the latch tail's density} 2200 1190 0 0 0.2 0.2 {}
T {The swing reference is 4/7 of vdd, so each loop holds 3/7 vdd across its replica load (0.30 V at 0.70 V).} -400 -560 0 0 0.2 0.2 {}
T {A 0.30 V target tied to vdd keeps the CML stages out of triode at 0.665 V.} -400 -530 0 0 0.2 0.2 {}
T {The latch replica copies a latch in hold, where the swing is read: cross pair over hold switch over tail.} -400 -470 0 0 0.2 0.2 {}
T {At 125 C a latch in hold loses part of its tail through the track path, so the latch replica draws a scaled copy of that path.} -400 -500 0 0 0.2 0.2 {}
C {devices/res.sym} 0 1400 0 0 {name=Rdivider_tap value="\{1k*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l95 lab=swing_ref}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l96 lab=leak_gate}
T {tap: 0.557 vdd, the track gate of a latch late in hold} 100 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 1400 0 0 {name=Nleak_data model=nmos_slvt nfin=48 l=21n}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l98 lab=cm07}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l99 lab=leak_mid}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l100 lab=vss}
T {leak copy, data side: 48 fins slvt at the data common mode} 800 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1400 0 0 {name=Nleak_switch model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l101 lab=leak_mid}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l102 lab=leak_gate}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l103 lab=drain_latch}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l104 lab=vss}
T {leak copy, track switch: 64 fins, twice the track path, so it also stands for the cross pair's and tail's hold losses at 125 C} 1500 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2100 1400 0 0 {name=Nswitch_latch model=nmos_lvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l105 lab=switch_latch}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l107 lab=drain_latch}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l108 lab=vss}
T {hold switch copy: 8 fins, a fifth of the latch's, gate at vdd, the hold gate's level through the hold phase} 2200 1390 0 0 0.2 0.2 {}
