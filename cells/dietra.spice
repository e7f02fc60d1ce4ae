* DIETRA: 4-bit current-mode flash ADC, core and encoder.
* Ports: ANODE, IREF, CLK, RST_N (active low, asynchronous), CODE0..CODE3 (retimed binary
* code, valid one encoder delay after CLK rises), VDD, VSS.
.include dietra_core.spice
.include ../build/logic/dietra_encoder_routed.spice

.subckt dietra ANODE IREF CLK RST_N CODE0 CODE1 CODE2 CODE3 VDD VSS
XCORE ANODE IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDD VSS dietra_core
* thermometer register, 3-input-AND bubble correction, ROM (kit cells)
XENC CLK RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 CODE0 CODE1 CODE2 CODE3
+ VDD VSS dietra_encoder
.ends dietra
