*-------------------------------------------------------------------------------
* fixture.spice  what surrounds Coaxtune in every bench
*-------------------------------------------------------------------------------

*---- models and options -------------------------------------------------------
* typical corner and the options of signoff/coaxtune.toml, for hand runs;
* signoff puts its corner's models in place of these lines
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param vdd=1.2
.include ../cells/coaxtune.spice

*---- supply, reference and bias -----------------------------------------------
* startup ramp from vstart over tramp; by default vdd from the start
* brown-out: down to vdip in 1 us from tdip, 20 us there, back in 1 us
* power cycle: down to 0 V in 1 us from tcyc, 20 us off, back in 1 us
* both after any run by default; tcyc must follow the brown-out, since
* ngspice only warns of PWL times out of order
* ibias and vref follow the supply
.param vstart={vdd} tramp=1n vdip=0.55 tdip=1 tcyc=2
* ripple through vsup's ac
vsup  vdd    0      dc {vdd} ac 0 pwl(0 {vstart} {tramp} {vdd} {tdip} {vdd}
+                   {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd}
+                   {tcyc} {vdd} {tcyc+1u} 0 {tcyc+21u} 0 {tcyc+22u} {vdd})
vgnd  vss    0      dc 0
* ripple-free return of the Norton source, vdd/2
vref  vref   0      dc {vdd/2} pwl(0 {vstart/2} {tramp} {vdd/2} {tdip} {vdd/2}
+                   {tdip+1u} {vdip/2} {tdip+21u} {vdip/2} {tdip+22u} {vdd/2}
+                   {tcyc} {vdd/2} {tcyc+1u} 0 {tcyc+21u} 0 {tcyc+22u} {vdd/2})
* ibias from vdd, so that the supply current counts it
ibs   vdd    ibias  dc 10u pwl(0 {10u*vstart/vdd} {tramp} 10u {tdip} 10u
+                   {tdip+1u} {10u*vdip/vdd} {tdip+21u} {10u*vdip/vdd} {tdip+22u} 10u
+                   {tcyc} 10u {tcyc+1u} 0 {tcyc+21u} 0 {tcyc+22u} 10u)
* the reference source's own output: 10 MOhm and 1 pF (its cascode and the pin)
rbs   vdd    ibias  10meg
cbs   ibias  vss    1p

*---- Norton source ------------------------------------------------------------
* mixer: 50 kOhm || 1 pF; the deck adds its current isrc, vref into iin
rsrc  iin  vref  50k
csrc  iin  vref  1p

*---- next stage ---------------------------------------------------------------
* nMOS input mirrors, diode side, sized like the output devices
* a 0 V source in each reads its current
vmbp  ibp  bpl  dc 0
xnbp  bpl  bpl  vss  vss  sg13_lv_nmos  w=2u  l=1u
vmlp  ilp  lpl  dc 0
xnlp  lpl  lpl  vss  vss  sg13_lv_nmos  w=4u  l=1u

*---- select drivers -----------------------------------------------------------
* 1x kit buffers for real edges; the deck sets the levels s1 and s0
xbs1  nsel1  s1  vdd  vss  sg13g2_buf_1
xbs0  nsel0  s0  vdd  vss  sg13g2_buf_1
