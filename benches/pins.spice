* Bench-only pin models for DIETRA's decks (nothing here is part of the IP).

* I_REF pin drive (R4): a current source of iref with 1 GOhm and 2 pF beside it, then a
* 0 V ammeter VAM into the pin, so the pin current is i(v.XNAME.vam).
.subckt dietra_iref_pin IREF iref=5u
IS 0 S {iref}
RS S 0 1G
CS S 0 2p
VAM S IREF 0
.ends dietra_iref_pin

* A logic input (CLK or RST_N): the bench's PULSE/PWL source through 50 Ohm into a kit
* buffer on the bench supply VDDB.
.subckt dietra_logic_drive SRC OUT VDDB
RS SRC B 50
XB B 0 0 VDDB VDDB OUT sky130_fd_sc_hd__buf_2
.ends dietra_logic_drive

* CODE loads: each bit drives a kit inv_1 on the bench supply and 10 fF.
.subckt dietra_code_load CODE0 CODE1 CODE2 CODE3 VDDB
XL0 CODE0 0 0 VDDB VDDB Y0 sky130_fd_sc_hd__inv_1
XL1 CODE1 0 0 VDDB VDDB Y1 sky130_fd_sc_hd__inv_1
XL2 CODE2 0 0 VDDB VDDB Y2 sky130_fd_sc_hd__inv_1
XL3 CODE3 0 0 VDDB VDDB Y3 sky130_fd_sc_hd__inv_1
C0 CODE0 0 10f
C1 CODE1 0 10f
C2 CODE2 0 10f
C3 CODE3 0 10f
.ends dietra_code_load

* Thermometer loads for the core alone: each T[k] drives a kit dfrtp_1 D input, as in the
* encoder (clock held low, reset held low, so the flops never toggle).
.subckt dietra_t_load T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDDB
XF0 0 T0 0 0 0 VDDB VDDB Q0 sky130_fd_sc_hd__dfrtp_1
XF1 0 T1 0 0 0 VDDB VDDB Q1 sky130_fd_sc_hd__dfrtp_1
XF2 0 T2 0 0 0 VDDB VDDB Q2 sky130_fd_sc_hd__dfrtp_1
XF3 0 T3 0 0 0 VDDB VDDB Q3 sky130_fd_sc_hd__dfrtp_1
XF4 0 T4 0 0 0 VDDB VDDB Q4 sky130_fd_sc_hd__dfrtp_1
XF5 0 T5 0 0 0 VDDB VDDB Q5 sky130_fd_sc_hd__dfrtp_1
XF6 0 T6 0 0 0 VDDB VDDB Q6 sky130_fd_sc_hd__dfrtp_1
XF7 0 T7 0 0 0 VDDB VDDB Q7 sky130_fd_sc_hd__dfrtp_1
XF8 0 T8 0 0 0 VDDB VDDB Q8 sky130_fd_sc_hd__dfrtp_1
XF9 0 T9 0 0 0 VDDB VDDB Q9 sky130_fd_sc_hd__dfrtp_1
XF10 0 T10 0 0 0 VDDB VDDB Q10 sky130_fd_sc_hd__dfrtp_1
XF11 0 T11 0 0 0 VDDB VDDB Q11 sky130_fd_sc_hd__dfrtp_1
XF12 0 T12 0 0 0 VDDB VDDB Q12 sky130_fd_sc_hd__dfrtp_1
XF13 0 T13 0 0 0 VDDB VDDB Q13 sky130_fd_sc_hd__dfrtp_1
XF14 0 T14 0 0 0 VDDB VDDB Q14 sky130_fd_sc_hd__dfrtp_1
.ends dietra_t_load
