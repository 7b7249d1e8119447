v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {CML to CMOS: mirror-loaded pair and two inverters, out follows inp - inn} -400 -600 0 0 0.25 0.25 {}
T {Every device is slvt to keep 25 ps at ss_hot with a 0.25 V clock at 4.5 GHz.} -400 -570 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=Ninput_p model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=source}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair: 8 fins slvt, steers fully with 0.25 V single-ended} 120 -10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 0 0 0 {name=Ninput_n model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=single}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=source}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {input pair: 8 fins slvt, steers fully with 0.25 V single-ended} 820 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 0 0 0 {name=Rtail value="\{800*res_scale\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l9 lab=source}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l10 lab=vss}
T {tail: 800 ohm, 0.1 to 0.15 mA from the pair's source} 1520 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 0 0 0 {name=Nmirror_diode model=pmos_slvt nfin=7 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l11 lab=mirror}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l12 lab=mirror}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l14 lab=vdd}
T {mirror diode: 7 fins slvt, pole well above 4.5 GHz} 2220 -10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 200 0 0 {name=Nmirror_out model=pmos_slvt nfin=7 l=21n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 lab=single}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=mirror}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18 lab=vdd}
T {mirror output: 7 fins, equal to the diode} 120 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 700 200 0 0 {name=Nbuffer_p model=pmos_slvt nfin=3 l=21n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 lab=buffer}
C {devices/lab_pin.sym} 680 200 0 0 {name=l20 lab=single}
C {devices/lab_pin.sym} 720 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l22 lab=vdd}
T {first inverter: 3 fins, trip point near the mirror output's mid level} 820 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 200 0 0 {name=Nbuffer_n model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l23 lab=buffer}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l24 lab=single}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l26 lab=vss}
T {first inverter: 2 fins, trip point near the mirror output's mid level} 1520 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2100 200 0 0 {name=Ndriver_p model=pmos_slvt nfin=5 l=21n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l28 lab=buffer}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l30 lab=vdd}
T {output inverter: 5 fins, balanced rise and fall into 3 fF} 2220 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 400 0 0 {name=Ndriver_n model=nmos_slvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=buffer}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 lab=vss}
T {output inverter: 3 fins, balanced rise and fall into 3 fF} 120 390 0 0 0.2 0.2 {}
