* Fixture: what surrounds Coaxtune in every bench.
* - Models of the typical corner, the kit's standard cells and the
*   simulator options of signoff/coaxtune.toml, for hand runs
*   (make sim); signoff puts its corner's models in place of these lines.
* - The supply vdd (ripple through its ac), the ripple-free node vref at vdd/2
*   that the mixer's Norton source returns to, ibias sourced from vdd (so the
*   supply current counts it), the Norton network 50 kOhm || 1 pF, the next
*   stages' nMOS input mirrors on ibp and ilp with a 0 V source each to read
*   their current, and kit buffers that drive the select pins with real edges.
* The deck adds the Norton source's ideal current (isrc, from vref into iin)
* and the select levels s1, s0.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param vdd=1.2
.include ../cells/coaxtune.spice

* vstart and tramp make the supply ramp of the startup bench; by default the
* supply stands at vdd from the start. ibias and vref follow the supply.
.param vstart={vdd} tramp=1n
vsup vdd 0 dc {vdd} ac 0 pwl(0 {vstart} {tramp} {vdd})
vgnd vss 0 dc 0
vref vref 0 dc {vdd/2} pwl(0 {vstart/2} {tramp} {vdd/2})
ibs vdd ibias dc 10u pwl(0 {10u*vstart/vdd} {tramp} 10u)
* the reference source's own output: 10 MOhm and 1 pF (its cascode and the pin)
rbs vdd ibias 10meg
cbs ibias vss 1p
rsrc iin vref 50k
csrc iin vref 1p
* next stage: nMOS input mirrors, diode side, sized like the output devices
vmbp ibp bpl dc 0
xnbp bpl bpl vss vss sg13_lv_nmos w=2u l=1u
vmlp ilp lpl dc 0
xnlp lpl lpl vss vss sg13_lv_nmos w=4u l=1u
* select drivers: 1x kit buffers, about 100 ps edges into the pins
xbs1 nsel1 s1 vdd vss sg13g2_buf_1
xbs0 nsel0 s0 vdd vss sg13g2_buf_1
