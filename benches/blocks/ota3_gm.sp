* ota3 block run: transconductance per state on the project's bias, with xm
* into outmirror as in the top level.
* z is an ideal vmid + AC source; xp goes through an ammeter (vxp) to node xq,
* which carries X's loads: C1 2.9 pF to vss, R1 60 kOhm to a virtual ground at
* vmid (an ideal copy of vmid), and rsh, a short to that ground (1 mOhm) that
* is lifted (1 TOhm) for the X-loaded pass.  The band select is static: en_k
* and en_kb are ideal rail levels, set per state with alter.
* Per state n (f0 = 1.1 MHz * sqrt(n)):
*   gm_nK       |i_out(xp)/v(z)| at f0 into the ideal ground, uS
*   ph_nK_deg   its phase at f0 (negative = lag)
*   gmx_nK, phx_nK_deg  the same into X (current into R1 and C1)
*   gout_nK_us, cout_nK_ff  xp's output admittance at f0 (real, imag/w)
*   ilp_gain_nK |ilp/i_out(xp)| at f0 (ilp = 8 uA - I_LP, so the sign is -)
*   gin_z_nK_us, cin_z_nK_ff  z's input admittance at f0 (real, imag/w)
*   isup_nK_re_na, isup_nK_im_na  current out of xp per 10 mV on vdd
*   tg_drop_nK_mv  unit 1's TG drop (probe v(xo.xu1.t2): signoff and the
*               model bench give the extraction's flat name xo.xu1_t2)
* and ratio_gm4 = gm_n4/(4*gm_n1);
* idd_ota3_n4_ua, idd_outmirror_ua: supply currents.
* tg_drop_u4_mv, tg_weak_u4_mv, gm_weak_n4: n = 4 with unit 4's TG at
* full and at weak gate drive (the model's switch term).
* tg_ron_u4_ohm, tg_itail_u4_ua: a replica of the TG at unit 4's own
* terminal voltages, n = 4: its on-resistance and the tail current.
.param vdd=1.2
.options method=gear reltol=1e-4
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/bias.spice
.include ../../cells/ota3.spice
.include ../../cells/outmirror.spice

vdd vdd 0 dc {vdd} ac 0
ib vdd ibias 10u
xb vdd 0 ibias vmid vgb vbp vbpc vbn vbnc xq vmi z vgb srep srep bias

* static band select (state n=1 until altered)
ve1 en1 0 0
ve2 en2 0 0
ve3 en3 0 0
ve1b en1b 0 {vdd}
ve2b en2b 0 {vdd}
ve3b en3b 0 {vdd}

* z: vmid plus the AC test signal; vmi: ideal copy of vmid (virtual ground)
evm vmi 0 vmid 0 1
ez z0 0 vmid 0 1
vzac z z0 dc 0 ac 1

vdo vdd vddo 0
xo vddo 0 vmid vgb vbp vbpc vbn vbnc z xp xm en1 en2 en3 en1b en2b en3b ota3
vxp xp xq dc 0 ac 0
rsh xq vmi 1m
c1 xq 0 2.9p
r1 xq vmi 60k

* TG replica: ota3_unit's xgp and xgn, gates fully on
* tests/test_blocks.py holds these sizes equal to cells/ota3.spice.
vrt rt 0 dc 0
vrc rc 0 dc 0
xrgp rt 0 rc vdd sg13_lv_pmos w=8u l=0.2u ng=2
xrgn rt vdd rc 0 sg13_lv_nmos w=1u l=0.2u ng=1

* outmirror: zc sinks I_Q,bp = 4 uA; ibp and ilp into next-stage nMOS diodes
vdm vdd vddm 0
izc zc 0 4u
xm1 vddm 0 vbp vbpc vbn vbnc zc xm ibp ilp outmirror
vbpm ibp bl 0
xlb bl bl 0 0 sg13_lv_nmos w=2u l=1u ng=1
vlpm ilp ll 0
xll ll ll 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Each op starts from scratch, and gmin and source stepping can fail into
* the transient op, which leaves the hold latched (n = 4 at tt): a starting
* guess near the solution removes the chance.
.nodeset v(ibias)=0.55 v(vmid)={vdd/2} v(xq)={vdd/2}
+ v(vbp)={vdd-0.59} v(vbpc)={vdd-0.69} v(vbn)=0.39 v(vbnc)=0.55
+ v(zc)={vdd-0.47} v(xm)={vdd-0.67}

.control
op
set vddv = $&v(vdd)
let idd_outmirror_ua = 1e6*i(vdm)
print idd_outmirror_ua
* unit 1's TG drop
let tg_drop_n1_mv = 1000*(v(xo.xu1.t2)-v(xo.xu1.cs))
print tg_drop_n1_mv
* ---- n = 1, f0 = 1.1meg
ac lin 1 1.1meg 1.1meg
let gm_n1 = 1e6*mag(i(vxp))
let ph_n1_deg = 180/pi*ph(i(vxp))
let ilp_gain_n1 = mag(i(vlpm)/i(vxp))
print gm_n1
print ph_n1_deg
print ilp_gain_n1
* input admittance at z
let yz = -i(vzac)/v(z)
let gin_z_n1_us = 1e6*real(yz)
let cin_z_n1_ff = 1e15*imag(yz)/(2*pi*1.1e6)
print gin_z_n1_us
print cin_z_n1_ff
set gm1s = $&gm_n1
alter rsh resistance=1e12
ac lin 1 1.1meg 1.1meg
let gmx_n1 = 1e6*mag(i(vxp))
let phx_n1_deg = 180/pi*ph(i(vxp))
print gmx_n1
print phx_n1_deg
alter vzac acmag=0
alter vxp acmag=1
ac lin 1 1.1meg 1.1meg
let gout_n1_us = -1e6*real(i(vxp)/v(xp))
let cout_n1_ff = -1e15*imag(i(vxp)/v(xp))/(2*pi*1.1e6)
print gout_n1_us
print cout_n1_ff
alter vxp acmag=0
* supply into xp, nA per 10 mV on vdd (z follows vmid)
alter rsh resistance=1e-3
alter vzac acmag=0
alter vdd acmag=1
ac lin 1 1.1meg 1.1meg
let isup_n1_re_na = 1e9*real(i(vxp))*0.01
let isup_n1_im_na = 1e9*imag(i(vxp))*0.01
print isup_n1_re_na
print isup_n1_im_na
alter vdd acmag=0
alter vzac acmag=1
alter rsh resistance=1e-3
* ---- n = 2, f0 = 1.5556meg
alter ve1 dc=$vddv
alter ve1b dc=0
op
* unit 1's TG drop
let tg_drop_n2_mv = 1000*(v(xo.xu1.t2)-v(xo.xu1.cs))
print tg_drop_n2_mv
ac lin 1 1.5556meg 1.5556meg
let gm_n2 = 1e6*mag(i(vxp))
let ph_n2_deg = 180/pi*ph(i(vxp))
let ilp_gain_n2 = mag(i(vlpm)/i(vxp))
print gm_n2
print ph_n2_deg
print ilp_gain_n2
* input admittance at z
let yz = -i(vzac)/v(z)
let gin_z_n2_us = 1e6*real(yz)
let cin_z_n2_ff = 1e15*imag(yz)/(2*pi*1.5556e6)
print gin_z_n2_us
print cin_z_n2_ff
set gm2s = $&gm_n2
alter rsh resistance=1e12
ac lin 1 1.5556meg 1.5556meg
let gmx_n2 = 1e6*mag(i(vxp))
let phx_n2_deg = 180/pi*ph(i(vxp))
print gmx_n2
print phx_n2_deg
alter vzac acmag=0
alter vxp acmag=1
ac lin 1 1.5556meg 1.5556meg
let gout_n2_us = -1e6*real(i(vxp)/v(xp))
let cout_n2_ff = -1e15*imag(i(vxp)/v(xp))/(2*pi*1.5556e6)
print gout_n2_us
print cout_n2_ff
alter vxp acmag=0
* supply into xp, nA per 10 mV on vdd (z follows vmid)
alter rsh resistance=1e-3
alter vzac acmag=0
alter vdd acmag=1
ac lin 1 1.5556meg 1.5556meg
let isup_n2_re_na = 1e9*real(i(vxp))*0.01
let isup_n2_im_na = 1e9*imag(i(vxp))*0.01
print isup_n2_re_na
print isup_n2_im_na
alter vdd acmag=0
alter vzac acmag=1
alter rsh resistance=1e-3
* ---- n = 3, f0 = 1.9053meg
alter ve2 dc=$vddv
alter ve2b dc=0
op
* unit 1's TG drop
let tg_drop_n3_mv = 1000*(v(xo.xu1.t2)-v(xo.xu1.cs))
print tg_drop_n3_mv
ac lin 1 1.9053meg 1.9053meg
let gm_n3 = 1e6*mag(i(vxp))
let ph_n3_deg = 180/pi*ph(i(vxp))
let ilp_gain_n3 = mag(i(vlpm)/i(vxp))
print gm_n3
print ph_n3_deg
print ilp_gain_n3
* input admittance at z
let yz = -i(vzac)/v(z)
let gin_z_n3_us = 1e6*real(yz)
let cin_z_n3_ff = 1e15*imag(yz)/(2*pi*1.9053e6)
print gin_z_n3_us
print cin_z_n3_ff
set gm3s = $&gm_n3
alter rsh resistance=1e12
ac lin 1 1.9053meg 1.9053meg
let gmx_n3 = 1e6*mag(i(vxp))
let phx_n3_deg = 180/pi*ph(i(vxp))
print gmx_n3
print phx_n3_deg
alter vzac acmag=0
alter vxp acmag=1
ac lin 1 1.9053meg 1.9053meg
let gout_n3_us = -1e6*real(i(vxp)/v(xp))
let cout_n3_ff = -1e15*imag(i(vxp)/v(xp))/(2*pi*1.9053e6)
print gout_n3_us
print cout_n3_ff
alter vxp acmag=0
* supply into xp, nA per 10 mV on vdd (z follows vmid)
alter rsh resistance=1e-3
alter vzac acmag=0
alter vdd acmag=1
ac lin 1 1.9053meg 1.9053meg
let isup_n3_re_na = 1e9*real(i(vxp))*0.01
let isup_n3_im_na = 1e9*imag(i(vxp))*0.01
print isup_n3_re_na
print isup_n3_im_na
alter vdd acmag=0
alter vzac acmag=1
alter rsh resistance=1e-3
* ---- n = 4, f0 = 2.2meg
alter ve3 dc=$vddv
alter ve3b dc=0
op
* unit 1's TG drop
let tg_drop_n4_mv = 1000*(v(xo.xu1.t2)-v(xo.xu1.cs))
print tg_drop_n4_mv
let tg_drop_u4_mv = 1000*(v(xo.xu4.t2)-v(xo.xu4.cs))
print tg_drop_u4_mv
let idd_ota3_n4_ua = 1e6*i(vdo)
print idd_ota3_n4_ua
* TG replica at unit 4's terminals: the current that drop gives
let vt2 = v(xo.xu4.t2)
let vcs = v(xo.xu4.cs)
set drop4 = $&tg_drop_u4_mv
alter vrt dc = $&vt2
alter vrc dc = $&vcs
op
let tg_itail_u4_ua = 1e6*i(vrc)
let tg_ron_u4_ohm = 1e-3*$drop4/i(vrc)
print tg_itail_u4_ua
print tg_ron_u4_ohm
alter vrt dc = 0
alter vrc dc = 0
ac lin 1 2.2meg 2.2meg
let gm_n4 = 1e6*mag(i(vxp))
let ph_n4_deg = 180/pi*ph(i(vxp))
let ilp_gain_n4 = mag(i(vlpm)/i(vxp))
print gm_n4
print ph_n4_deg
print ilp_gain_n4
* input admittance at z
let yz = -i(vzac)/v(z)
let gin_z_n4_us = 1e6*real(yz)
let cin_z_n4_ff = 1e15*imag(yz)/(2*pi*2.2e6)
print gin_z_n4_us
print cin_z_n4_ff
set gm4s = $&gm_n4
alter rsh resistance=1e12
ac lin 1 2.2meg 2.2meg
let gmx_n4 = 1e6*mag(i(vxp))
let phx_n4_deg = 180/pi*ph(i(vxp))
print gmx_n4
print phx_n4_deg
alter vzac acmag=0
alter vxp acmag=1
ac lin 1 2.2meg 2.2meg
let gout_n4_us = -1e6*real(i(vxp)/v(xp))
let cout_n4_ff = -1e15*imag(i(vxp)/v(xp))/(2*pi*2.2e6)
print gout_n4_us
print cout_n4_ff
alter vxp acmag=0
* supply into xp, nA per 10 mV on vdd (z follows vmid)
alter rsh resistance=1e-3
alter vzac acmag=0
alter vdd acmag=1
ac lin 1 2.2meg 2.2meg
let isup_n4_re_na = 1e9*real(i(vxp))*0.01
let isup_n4_im_na = 1e9*imag(i(vxp))*0.01
print isup_n4_re_na
print isup_n4_im_na
alter vdd acmag=0
alter vzac acmag=1
alter rsh resistance=1e-3
let ratio_gm4 = $gm4s/(4*$gm1s)
print ratio_gm4
* ---- switch: unit 4's TG at weak gate drive, n = 4
* The gate drive falls to a quarter of the rail less on each side, so the
* drop grows; gm's change over the drop's change is the switch's effect.
let vweak = 0.75*$vddv
alter ve3 dc=$&vweak
let vweak = 0.25*$vddv
alter ve3b dc=$&vweak
op
let tg_weak_u4_mv = 1000*(v(xo.xu4.t2)-v(xo.xu4.cs))
print tg_weak_u4_mv
ac lin 1 2.2meg 2.2meg
let gm_weak_n4 = 1e6*mag(i(vxp))
print gm_weak_n4
* the run's CPU time
rusage time
.endc
.end
