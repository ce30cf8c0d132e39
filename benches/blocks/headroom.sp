*-------------------------------------------------------------------------------
* headroom.sp  whole-filter operating point at n=4, for headroom.py
*-------------------------------------------------------------------------------
* headroom.py swaps the corner lines and adds one print a device before .endc
.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e12
.include ../../cells/coaxtune.spice

*---- surroundings, as in benches/fixture.spice -----------------------------------
vsup   vdd    0      dc {vdd}
vgnd   vss    0      dc 0
vref   vref   0      dc {vdd/2}
ibs    vdd    ibias  dc 10u
rbs    vdd    ibias  10meg
cbs    ibias  vss    1p
rsrc   iin    vref   50k
csrc   iin    vref   1p
xnbp   ibp    ibp    vss  vss  sg13_lv_nmos  w=2u  l=1u
xnlp   ilp    ilp    vss  vss  sg13_lv_nmos  w=4u  l=1u
* n = 4: both select pins at vdd
xdut   vdd    vss    ibias  iin  vdd  vdd  ibp  ilp  coaxtune

.control
op
let hold_v = v(xdut.xcore.xbias.hold)
print hold_v
.endc
.end
