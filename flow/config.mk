#-------------------------------------------------------------------------------
# config.mk  ORFS design configuration of band_select
#-------------------------------------------------------------------------------

#---- design --------------------------------------------------------------------
export DESIGN_NAME        = band_select
export DESIGN_NICKNAME    = band_select
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/band_select.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#---- corners -------------------------------------------------------------------
# The stock flow repairs one corner unless given both.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

#---- floorplan -----------------------------------------------------------------
# The power ring wants a core of 100 um or more.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.30

#---- finish --------------------------------------------------------------------
# no decap among the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
