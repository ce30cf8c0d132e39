*-------------------------------------------------------------------------------
* ota3_alone.sp  the drawn OTA3 alone: gm per state, gm ratio
*-------------------------------------------------------------------------------
* The real bias cell feeds the bias lines; xm drives the real outmirror as at
* the top level.  z is vmid plus 1 V AC; xp goes through an ammeter into an
* ideal copy of vmid.  The band select is static (rail levels, set by alter).
.param vdd=1.2
.include ../cells/bias.spice
.include ../cells/outmirror.spice

*---- supply and bias ----------------------------------------------------------
vdd   vdd    0      {vdd}
ib    vdd    ibias  10u
xb    vdd 0 ibias vmid vgb vbp vbpc vbn vbnc xq vmi z vgb srep srep bias

*---- band select, n=1 until altered -------------------------------------------
ve1   en1    0      0
ve2   en2    0      0
ve3   en3    0      0
ve1b  en1b   0      {vdd}
ve2b  en2b   0      {vdd}
ve3b  en3b   0      {vdd}

*---- input and output ---------------------------------------------------------
evm   vmi    0      vmid  0  1
ez    z0     0      vmid  0  1
vzac  z      z0     dc 0  ac 1
xo    vdd 0 vmid vgb vbp vbpc vbn vbnc z xp xm en1 en2 en3 en1b en2b en3b ota3
vxp   xp     xq     dc 0  ac 0
rsh   xq     vmi    1m

*---- outmirror on xm ----------------------------------------------------------
izc   zc     0      4u
xm1   vdd 0 vbp vbpc vbn vbnc zc xm ibp ilp outmirror
xlb   ibp ibp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xll   ilp ilp 0 0 sg13_lv_nmos w=2u l=1u ng=1

*---- starting guess -----------------------------------------------------------
* Each op starts from scratch, and gmin and source stepping can fail into
* the transient op, which leaves the hold latched (n = 3 at ff_cold, its
* 2.2 MHz op): a starting guess near the solution removes the chance.
.nodeset v(ibias)=0.55 v(vmid)={vdd/2} v(xq)={vdd/2}
+ v(vbp)={vdd-0.59} v(vbpc)={vdd-0.69} v(vbn)=0.39 v(vbnc)=0.55
+ v(zc)={vdd-0.47} v(xm)={vdd-0.67}

*---- gm at each state's f0 (1.1 MHz * sqrt(n)) --------------------------------
* and i(vxp) at 2.2 MHz in every state: each unit's own current is the
* difference of successive states, its phase the unit's phase
.control
op
set vddv = $&v(vdd)
ac lin 1 1.1meg 1.1meg
let gm_n1_us = 1e6*mag(i(vxp))
print gm_n1_us
set g1 = $&gm_n1_us
ac lin 1 2.2meg 2.2meg
let ire = real(i(vxp))
let iim = imag(i(vxp))
set r1 = $&ire
set i1 = $&iim
alter ve1 dc=$vddv
alter ve1b dc=0
op
ac lin 1 1.5556meg 1.5556meg
let gm_n2_us = 1e6*mag(i(vxp))
print gm_n2_us
ac lin 1 2.2meg 2.2meg
let ire = real(i(vxp))
let iim = imag(i(vxp))
set r2 = $&ire
set i2 = $&iim
alter ve2 dc=$vddv
alter ve2b dc=0
op
ac lin 1 1.9053meg 1.9053meg
let gm_n3_us = 1e6*mag(i(vxp))
print gm_n3_us
ac lin 1 2.2meg 2.2meg
let ire = real(i(vxp))
let iim = imag(i(vxp))
set r3 = $&ire
set i3 = $&iim
alter ve3 dc=$vddv
alter ve3b dc=0
op
ac lin 1 2.2meg 2.2meg
let gm_n4_us = 1e6*mag(i(vxp))
print gm_n4_us
let gm_ratio = gm_n4_us/(4*$g1)
print gm_ratio
let ire = real(i(vxp))
let iim = imag(i(vxp))
set r4 = $&ire
set i4 = $&iim
*---- unit phase at 2.2 MHz --------------------------------------------------
let unit_phase_u1_deg = 180/pi*ph(($r1) + j($i1))
let unit_phase_u2_deg = 180/pi*ph((($r2) - ($r1)) + j(($i2) - ($i1)))
let unit_phase_u3_deg = 180/pi*ph((($r3) - ($r2)) + j(($i3) - ($i2)))
let unit_phase_u4_deg = 180/pi*ph((($r4) - ($r3)) + j(($i4) - ($i3)))
print unit_phase_u1_deg
print unit_phase_u2_deg
print unit_phase_u3_deg
print unit_phase_u4_deg
let uph = vector(4)
let uph[0] = unit_phase_u1_deg
let uph[1] = unit_phase_u2_deg
let uph[2] = unit_phase_u3_deg
let uph[3] = unit_phase_u4_deg
let unit_phase_spread_deg = vecmax(uph) - vecmin(uph)
print unit_phase_spread_deg
* the run's CPU time
rusage time
.endc
.end
