#-------------------------------------------------------------------------------
# ngspice_split.sh  a figure line cut by a stderr note
#-------------------------------------------------------------------------------
# The stdout flush at a buffer boundary, then the next op's gmin note, then
# the rest of the line, as the cdu block run gave on a loaded 2-core machine.
printf 'g_zc_n1_re = 1.0113972445e+00\ng_zc_n1'
printf 'Note: Starting dynamic gmin stepping\n' >&2
printf '_im = 9.8598115102e-03\n'
printf 'Warning: redefinition of .subckt ota3, ignored\n' >&2
