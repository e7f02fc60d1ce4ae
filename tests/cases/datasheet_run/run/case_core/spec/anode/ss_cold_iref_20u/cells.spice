* The cells of bench anode
* dietra_core, extracted by Magic
.subckt dietra_core ANODE IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDD VSS
.ends
