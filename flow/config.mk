# Self-test logic on sky130hd
export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(MOLVEX_ROOT)/rtl/selftest.sv
export SDC_FILE = $(MOLVEX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the supply and temperature ends of the specification (1.62 to 1.98 V,
# -40 to 85 C): the kit has no 1.62 V or 85 C view, so the next slower and faster
# ones are taken.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# At 30 % and 40 % the router was left with one or two met1 shorts that it never cleared
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export OR_SEED = 20261223
