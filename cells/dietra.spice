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
* Thermometer routes from the core's pins to the encoder: ESTIMATES (10 fF each) until
* the macro, core and encoder, is drawn.
CW_T0 T0 VSS 10f
CW_T1 T1 VSS 10f
CW_T2 T2 VSS 10f
CW_T3 T3 VSS 10f
CW_T4 T4 VSS 10f
CW_T5 T5 VSS 10f
CW_T6 T6 VSS 10f
CW_T7 T7 VSS 10f
CW_T8 T8 VSS 10f
CW_T9 T9 VSS 10f
CW_T10 T10 VSS 10f
CW_T11 T11 VSS 10f
CW_T12 T12 VSS 10f
CW_T13 T13 VSS 10f
CW_T14 T14 VSS 10f
.ends dietra
