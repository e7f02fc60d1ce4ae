* hand-written: capacitors of a flat extracted netlist, resistive pieces included
.subckt dietra_core ANODE PB VSS
Cw0 ANODE VSS 1.5e-13
Cw1 ANODE__a3 pb 2.0e-14
Cw2 PB__label2 VSS 30f
Cw3 pb VDD 0.5px
C4 ANODE ANODE__x2 9e-15
.ends
