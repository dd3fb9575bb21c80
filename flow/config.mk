# ORFS design configuration of the control logic on asap7

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM       = asap7
export DESIGN_NAME    = boret_ctrl
export DESIGN_NICKNAME = boret_ctrl

export VERILOG_FILES  = $(sort $(wildcard $(flow_dir)/../rtl/*.sv))
export SDC_FILE       = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold to 20 ps rather than zero, because the bench times each library alone with a 5 %
# derate, which the flow's own repair does not see.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan. At 30 % the detailed router needs about a third less time than at 35 %, and the
# logic is small enough that the area does not matter.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# The clock tree's leaf buffers must keep within the SDC's fanout limit of 16 as well.
export CTS_CLUSTER_SIZE = 14

# Cells kept out of the netlist because their M1 breaks the KLayout deck's spacing rules (M1.S.2,
# M1.S.6) against a neighbour, or inside the cell (AO211x2, GATE.ACTIVE.S.4). The platform sets
# this list after our configuration, so we override it and repeat its own entries.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
    OAI21x1_ASAP7* AOI21x1_ASAP7* OR3x1_ASAP7* AND3x1_ASAP7* AO211x2_ASAP7* AO31x2_ASAP7*

# Fillers only, because decap cells stood beside most of the M1 spacing markers
export FILL_CELLS = FILLERxp5_ASAP7_75t_R FILLER_ASAP7_75t_R

export OR_SEED = 1
