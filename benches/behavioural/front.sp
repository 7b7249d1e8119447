* Behavioural termination and linear equaliser for the bench-side lane

.subckt behavioural_front rxp rxn outp outn vdd vss
+ params: zero=2g pole=8g output_pole=20g gain=1 tail=1m

* Terminate each side into a divided common mode
Rterm_p rxp vcm 50
Rterm_n rxn vcm 50
Rdiv_top vdd vcm 6k
Rdiv_bottom vcm vss 14k
Cvcm vcm vss 2p

* Shape the differential input with two passive zero-pole sections
Ein first vss rxp rxn 1
Rseries1 first mid1 1k
Cseries1 first mid1 {1/(6.2831853*zero*1000)}
Rshunt1 mid1 vss {1000/(pole/zero-1)}
Ebuffer second vss mid1 vss 1
Rseries2 second mid2 1k
Cseries2 second mid2 {1/(6.2831853*zero*1000)}
Rshunt2 mid2 vss {1000/(pole/zero-1)}

* Drive resistor loads from the supply, so the bench sees a real current
Bout_p outp vss I = {tail/2} - {gain*(pole/zero)*(pole/zero)*tail/0.6}*v(mid2)
Bout_n outn vss I = {tail/2} + {gain*(pole/zero)*(pole/zero)*tail/0.6}*v(mid2)
Rload_p vdd outp {0.15/(tail/2)}
Rload_n vdd outn {0.15/(tail/2)}
Cload_p outp vss {1/(6.2831853*output_pole*0.15/(tail/2))}
Cload_n outn vss {1/(6.2831853*output_pole*0.15/(tail/2))}
.ends behavioural_front
