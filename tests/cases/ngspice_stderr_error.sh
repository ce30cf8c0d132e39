#-------------------------------------------------------------------------------
# ngspice_stderr_error.sh  an error told on stderr only
#-------------------------------------------------------------------------------
printf 'gm_n1 = 2.6e+01\n'
printf 'Error: unknown subckt: ota3\n' >&2
