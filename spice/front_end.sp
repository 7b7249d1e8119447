* Receiver front end

.subckt front_end rxp rxn outp outn vb_ctle peak0 peak1 vdd vss

* terminate the line
Xterm rxp rxn vcm vdd vss rx_term

* equalize in two stages
Xstage1 rxp rxn middle_p middle_n vb_ctle peak0 peak1 vdd vss ctle_stage1
Xstage2 middle_p middle_n outp outn vb_ctle peak0 peak1 vdd vss ctle_stage2

* add local wire loads
Cw_vcm vcm 0 {0.15f*wire_scale*cap_scale}
Cw_middle_p middle_p 0 {0.15f*wire_scale*cap_scale}
Cw_middle_n middle_n 0 {0.15f*wire_scale*cap_scale}

* add the route to the samplers
Cw_outp outp 0 {8f*wire_scale*cap_scale}
Cw_outn outn 0 {8f*wire_scale*cap_scale}

.ends
