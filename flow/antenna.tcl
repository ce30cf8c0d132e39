#-------------------------------------------------------------------------------
# antenna.tcl  antenna check of the routed band_select
#-------------------------------------------------------------------------------
read_db $::env(RESULTS)/6_final.odb
check_antennas -verbose
