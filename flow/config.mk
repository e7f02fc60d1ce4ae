# DIETRA encoder through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh sets DIETRA_ROOT and WORK_HOME.
export DESIGN_NAME     = dietra_encoder
export DESIGN_NICKNAME = dietra_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DIETRA_ROOT)/rtl/dietra_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DIETRA_ROOT)/flow/dietra_encoder.sdc

# Timing at the kit's slow and fast libraries in one session, so that the flow repairs both
# (setup at slow, hold at fast). Slow: ss, 1.60 V, 100 C; fast: ff, 1.95 V, -40 C, the kit's
# libraries nearest the specification's 1.62..1.98 V and -40..125 C (there is no 125 C view).
SKY130_HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Port buffers: a plain kit buf_2 on each input and output. Left to itself the placer's
# buffer_ports picks sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, so that every T[k] and
# CODE bit would carry a delay buffer that nothing asked for (R26 counted them with the hold
# buffers). buf_2: one known load on each T[k] wire from the core, and the drive of each CODE
# bit into its inv_1 and 10 fF.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# Repair hold to 0.1 ns above zero (the 5 % derate is in the SDC), setup has 200 ns to spare.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# About 70 cells routed (42 from synthesis, then port, clock-tree and hold buffers): a fixed
# 100 um square, so that the met4/met5 grid (27 um pitch) has straps over the rows and the
# 21 pins have room on the edge.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.30

# Slack at each corner on its own, in the final report step (reports/.../6_finish_corners.rpt).
export POST_FINAL_REPORT_TCL = $(DIETRA_ROOT)/flow/corner_report.tcl
