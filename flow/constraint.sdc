#-------------------------------------------------------------------------------
# constraint.sdc  virtual clock and pin budgets of band_select
#-------------------------------------------------------------------------------
current_design band_select

#---- virtual clock -------------------------------------------------------------
# The decoder has no clock, and with none OpenSTA times nothing (slack 1e30).
# The clock stands for the demodulator logic's register clock, 100 MHz.
set period    10.0
create_clock -name vclk -period $period

#---- inputs --------------------------------------------------------------------
# demodulator register and logic: 40% of the cycle late, clock to q early
set_input_delay  -clock vclk -max [expr 0.4 * $period] [all_inputs]
set_input_delay  -clock vclk -min 0.1                  [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X         [all_inputs]

#---- outputs -------------------------------------------------------------------
# OTA3's transmission gates: settled 20% of the cycle before the next edge
set_output_delay -clock vclk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock vclk -min 0.0                  [all_outputs]
# one unit's gates and the wire to OTA3
set_load         0.020                                 [all_outputs]
