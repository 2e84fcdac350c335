# ----------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings for dq_byte_ctrl on ASAP7
# ----------------------------------------------------------------------------

export PLATFORM            = asap7
export DESIGN_NAME         = dq_byte_ctrl
export DESIGN_NICKNAME     = dq_byte_ctrl

export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(wildcard $(SAMPHIRE_ROOT)/rtl/dq_*.sv))
export SDC_FILE            = $(SAMPHIRE_ROOT)/flow/dq_byte_ctrl.sdc

# synthesis at the slow library, timing repaired at both
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION    = 45
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

# repair margins in ps, ahead of the 5 percent derate
export SETUP_SLACK_MARGIN  = 20
export HOLD_SLACK_MARGIN   = 20

# M8 and M9 carry no resistance in the kit, so the drop analysis cannot run
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
