*-------------------------------------------------------------------------------
* bias.spice  cascoded bias, replica gate bias, vmid, power-on hold
*-------------------------------------------------------------------------------
.subckt bias vdd vss ibias vmid vgb vbp vbpc vbn vbnc x n z vga srep ainm

*---- nMOS reference -----------------------------------------------------------
* ibias through 5 NU + 5 NUC; the pin is vbnc
* rbn: 10 uA x 15.7 kOhm puts NU's drain near 0.17 V in every copy
* NU is up to 28 mV into triode (ff_hot) and its copies up to 31 mV
* (make headroom), bar the canary and the delay's sink (triode by design).
* The copies' NUC, at worst 5 mV into triode (ss_hot), keeps their ro.
xrin   ibias  vbnc   vss     rppd          w=2u    l=1u    b=0
xrbn   vbnc   vbn_r  vss     rppd          w=1u    l=61u   b=0
xmnc0  vbn_r  vbnc   nr   vss  sg13_lv_nmos  w=5u  l=0.5u  ng=5
xmn0   nr     vbn_r  vss  vss  sg13_lv_nmos  w=5u  l=2u    ng=5
* vbn switch and hold pull-down
* 100 kOhm before the switch: at release the vbn line charges in about
* 0.2 us instead of pulling vbn_r down at once (ibias's node then ran
* away and ngspice stopped, startup at tt)
xrsn1  vbn_r  vbs1   vss     rppd          w=0.5u  l=98u   b=0
xrsn2  vbs1   vbs    vss     rppd          w=0.5u  l=98u   b=0
xsn    vbs    holdb  vbn  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
* cdu reads hold from vbn at vss and then pulls its stage-one nodes down
* xpdk: vbn falls only once xpup has lifted vbp a threshold above vss, so
* the tails stop before the loads' cascodes. In a slow hold (a dip just
* under the trip point) the tails otherwise charged ng with the loads off,
* and n fell under ntl. In a dip to 0.55 V at ss_cold xpup cannot lift vbp
* against the running reference: both lines stay up through the dip, and
* the conveyors run on.
* w=2u each: vbn at vss 0.35 us after vbp starts up (ss_cold, 0.65 V dip).
* xpdk at w=0.5u stopped ngspice in the hold's release at ss_hot.
xpdn   vbn    hold   pdk  vss  sg13_lv_nmos  w=2u  l=0.13u ng=1
xpdk   pdk    vbp    vss  vss  sg13_lv_nmos  w=2u  l=0.13u ng=1
xcbn   vbn    vss    cap_cmim                w=20u l=20u
xcbnc  vbnc   vss    cap_cmim                w=20u l=20u

*---- pMOS reference -----------------------------------------------------------
* 1.25 NU + NUC sink 2.5 uA from PU + PUC; rbp 40 kOhm puts vbpc 0.1 V
* under vbp
* PU is 19 to 61 mV into triode at every corner (make headroom). Harmless:
* each copy's PUC puts its PU within 5 mV of the reference's vds, so the
* copies match, and PUC keeps the output resistance. A larger drop would
* push the PUC cascodes of ota3's tails (18 mV left at ss_hot) out of
* saturation instead. outmirror's xm diode cascode is 6 mV into triode at
* ff_hot already.
* off once the hold has taken vbn to vss, vbp parked at vdd
* w=1.25u: 2.5 uA, a quarter more in every pMOS tail, for THD under
* mismatch at ff_hot (design notes, attempt 9)
xmn1   n1     vbn    vss  vss  sg13_lv_nmos  w=1.25u l=2u   ng=1
xmnc1  vbpc   vbnc   n1   vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1
xrbp   vbp    vbpc   vss     rppd          w=0.5u  l=78.4u b=0
xmpc0  vbp    vbpc   pr   vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xmp0   pr     vbp    vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xpup   vbp    holdb  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u ng=1
xcbp   vbp    vdd    cap_cmim                w=20u l=20u
xcbpc  vbpc   vdd    cap_cmim                w=20u l=20u

*---- mid-rail divider ---------------------------------------------------------
* 12 x 50 kOhm, 2 uA at 1.2 V; vm0 = vdd/2, vr0 = 7/12 vdd
xrd1   vss    d1     vss     rppd          w=0.5u  l=98u   b=0
xrd2   d1     d2     vss     rppd          w=0.5u  l=98u   b=0
xrd3   d2     d3     vss     rppd          w=0.5u  l=98u   b=0
xrd4   d3     d4     vss     rppd          w=0.5u  l=98u   b=0
xrd5   d4     d5     vss     rppd          w=0.5u  l=98u   b=0
xrd6   d5     vm0    vss     rppd          w=0.5u  l=98u   b=0
xrd7   vm0    vr0    vss     rppd          w=0.5u  l=98u   b=0
xrd8   vr0    d8     vss     rppd          w=0.5u  l=98u   b=0
xrd9   d8     d9     vss     rppd          w=0.5u  l=98u   b=0
xrd10  d9     d10    vss     rppd          w=0.5u  l=98u   b=0
xrd11  d10    d11    vss     rppd          w=0.5u  l=98u   b=0
xrd12  d11    vdd    vss     rppd          w=0.5u  l=98u   b=0

*---- vmid filter --------------------------------------------------------------
* 150 kOhm with 3 pF, then 100 kOhm with 12 pF
* 12 pF, not 6: the signal and the state steps that the vmid-side BD
* sources put on vmid are halved
xcm0   vm0    vss    cap_cmim                w=44u l=44u
xrm1   vm0    vm1    vss     rppd          w=0.5u  l=98u   b=0
xrm2   vm1    vmid   vss     rppd          w=0.5u  l=98u   b=0
xcm1   vmid   vss    cap_cmim                w=44u l=44u
xcm2   vmid   vss    cap_cmim                w=44u l=44u
xcm3   vmid   vss    cap_cmim                w=44u l=44u
xcm4   vmid   vss    cap_cmim                w=44u l=44u

*---- vref filter --------------------------------------------------------------
* 146 kOhm with 2 pF, then 250 kOhm with 2 pF
xcr0   vr0    vss    cap_cmim                w=36u l=36u
xrr1   vr0    vr1    vss     rppd          w=0.5u  l=98u   b=0
xrr2   vr1    vr2    vss     rppd          w=0.5u  l=98u   b=0
xrr3   vr2    vr3    vss     rppd          w=0.5u  l=98u   b=0
xrr4   vr3    vr4    vss     rppd          w=0.5u  l=98u   b=0
xrr5   vr4    vref   vss     rppd          w=0.5u  l=98u   b=0
xcr1   vref   vss    cap_cmim                w=36u l=36u

*---- replica of the bulk-driven devices ---------------------------------------
* own pMOS reference, built like vbp/vbpc with no other load, 2.5 uA
* On in hold too (vbn_r): its current is up at release, and the
* startup_slow bench reads the bias's alive level from its share of ibias.
xmn2   n2     vbn_r  vss  vss  sg13_lv_nmos  w=1.25u l=2u   ng=1
xmnc2  vbpcr  vbnc   n2   vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1
xrbr   vbpr   vbpcr  vss     rppd          w=0.5u  l=78.4u b=0
xmpc2  vbpr   vbpcr  pr2  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xmp2   pr2    vbpr   vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
* 2.5 uA into an 8 um BD device, well at vmid, drain at an nMOS Vgs
xmpr   ps1    vbpr   vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xmprc  srep   vbpcr  ps1  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xrep   drep   vgb    srep vmid sg13_lv_pmos  w=8u  l=0.5u  ng=2
xmnd   drep   drep   vss  vss  sg13_lv_nmos  w=1u  l=1u    ng=1
* hold: srep sinks the replica's 2.5 uA, its well stays reversed while vmid lags
* w=2u: sinks it from a gate near 0.45 V, where the replica's pMOS starts
* on a fast supply return (ss_cold)
xpds   srep   hold   vss  vss  sg13_lv_nmos  w=2u  l=0.13u ng=1

*---- gate-drive amplifier -----------------------------------------------------
* nMOS pair, inputs near 0.58 vdd; tail on vbn, off with vbn at vss
* srep on the inverting side; l=2u mirrors: 30-34 dB loop gain
xmt    tl     vbn    vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xm1    a1     ainm   tl   vss  sg13_lv_nmos  w=4u  l=1u    ng=2
xm2    a2     vref   tl   vss  sg13_lv_nmos  w=4u  l=1u    ng=2
xp1    a1     a1     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xp2    a2     a2     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xp3    a3     a1     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xp4    vga    a2     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xn3    a3     a3     vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xn4    vga    a3     vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
* dominant pole: vgb with the BD gates (about 2 pF) and 4 pF
* 4 pF slews vgb over about 1.5 us at release, so no BD source
* overshoots its well while the loaded vbp line comes down (ff_cold)
xcg    vgb    vss    cap_cmim                w=52u l=52u
* hold: vgb at vss, BD sources rest on their drains below their wells
xpdg   vgb    hold   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1

*---- power-on hold: level detector --------------------------------------------
* A canary built like the pMOS reference, 0.3 V in place of 0.1 V across
* its resistor needs more supply than any bias branch; ok goes high once
* it carries 0.80-0.86 of its current (in hold), low again below 0.46-0.49
* (after release). Row release_slow holds its margin over the bias's alive
* level. With ibias falling in proportion to the supply, a dip to 0.55 V
* trips it at ss only: at tt and ff the canary still carries 0.52 to 0.76
* of its share.
* canary: 2 uA
xkn    k1     vbn_r  vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xknc   kc     vbnc   k1   vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1
xkr    kp     kc     vss     rppd          w=0.5u  l=294u  b=0
xkpc   kp     kc     kq   vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=1
xkp    kq     kp     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
* comparator: a copy of the canary (two PU in series, 1 uA at full
* canary current) pulls kn down against a threshold from ibias mirrored
* to vdd: four NU in series (0.5 uA) and, in hold, a quarter more.
* Sensed so that kn with no current reads ok: gmin stepping starts there,
* and with hold high on the way the filter's operating point failed.
* The quarter more is switched by tc, not hold: on from ok's fall to the
* end of the delay, with no fast loop through hold.
xcu1   kd     kp     ku   vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xcu2   ku     kp     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xcdd   kd     kd     vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xcn    kn     kd     vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xcd1   kt     vbn_r  kd1  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xcd2   kd1    vbn_r  kd2  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xcd3   kd2    vbn_r  kd3  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xcd4   kd3    vbn_r  vss  vss  sg13_lv_nmos  w=1u  l=2u    ng=1
xchs   kt     tc     kh   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
xchy   kh     vbn_r  vss  vss  sg13_lv_nmos  w=0.5u l=8u    ng=1
xctd   kt     kt     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
xctm   kn     kt     vdd  vdd  sg13_lv_pmos  w=2u  l=2u    ng=1
* keeps kn high (not ok) in the first volts of the ramp
xckn   kn     vdd    cap_cmim                w=6u  l=6u
xokp   ok     kn     vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u ng=1
xokn   ok     kn     vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1

*---- power-on hold: delay -----------------------------------------------------
* tc held at vdd until ok; then 2.6 pF discharged by about 70 nA
* (8 x w=0.5u l=5u in series on vbn_r, a 1/40 NU copy) reaches the
* trigger's 0.34 vdd about 30 us later (tt)
* The sink is switched off until ok: below 0.4 V the reset cannot
* beat it (vbn_r is up first), and tc would drop hold (slow ramp).
* w=4u: a fast dip steps tc below vss through xct (-0.38 V at ss_cold),
* and xtr still brings it to vdd 0.5 us after ok falls; l=0.3u for leakage
xtr    tc     ok     vdd  vdd  sg13_lv_pmos  w=4u  l=0.3u  ng=1
xct    vdd    tc     cap_cmim                w=41u l=41u
xts    tc     ok     t0   vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
xmt1   t0     vbn_r  t1   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt2   t1     vbn_r  t2   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt3   t2     vbn_r  t3   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt4   t3     vbn_r  t4   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt5   t4     vbn_r  t5   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt6   t5     vbn_r  t6   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt7   t6     vbn_r  t7   vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
xmt8   t7     vbn_r  vss  vss  sg13_lv_nmos  w=0.5u l=5u   ng=1
* Schmitt trigger, tc -> hb0 (inverting)
xsp1   sp     tc     vdd  vdd  sg13_lv_pmos  w=0.5u l=0.2u ng=1
xsp2   hb0    tc     sp   vdd  sg13_lv_pmos  w=0.5u l=0.2u ng=1
xsn2   hb0    tc     sn   vss  sg13_lv_nmos  w=0.5u l=0.2u ng=1
xsn1   sn     tc     vss  vss  sg13_lv_nmos  w=0.5u l=0.2u ng=1
xsp3   sp     hb0    vss  vdd  sg13_lv_pmos  w=0.5u l=0.2u ng=1
xsn3   sn     hb0    vdd  vss  sg13_lv_nmos  w=0.5u l=0.2u ng=1
* estimated wire loads until drawn
* without them the trigger's flip had nothing to slew: 'timestep too small'
cwhb0  hb0    vss    5f
cwsp   sp     vss    2f
cwsn   sn     vss    2f
cwtc   tc     vss    2f
cwok   ok     vss    2f
cwho   ho     vss    2f
* hold = not (hb0 and ok): high as soon as ok falls, low once ok is up
* and the delay has run out; holdb = not hold
* l=2u on the release side: edges of tens of ns, so the release does
* not switch every clamp and bias line at once (ngspice stopped there)
xih_p  hold   hb0    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u ng=1
xio_p  hold   ok     vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u ng=1
xih_n  hold   hb0    ho   vss  sg13_lv_nmos  w=0.5u l=2u   ng=1
xio_n  ho     ok     vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
xib_p  holdb  hold   vdd  vdd  sg13_lv_pmos  w=1u  l=2u    ng=1
xib_n  holdb  hold   vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
* hold high, holdb low below the gates' thresholds
xchd   hold   vdd    cap_cmim                w=10u l=10u
xchb   holdb  vss    cap_cmim                w=10u l=10u

*---- clamps -------------------------------------------------------------------
* vh: a second vdd/2 divider (4 x 50 kOhm, 6 uA), on only in hold
* stiff enough to carry C1, C2 and n along the ramp; floats after release
* It holds only with cdu's output copies off: once vbn is at vss, cdu pulls
* their gates ng and pg to vss (design notes 6.2).
xvhp   vh1    holdb  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u ng=1
xrh1   vh1    vha    vss     rppd          w=0.5u  l=98u   b=0
xrh2   vha    vh     vss     rppd          w=0.5u  l=98u   b=0
xrh3   vh     vhb    vss     rppd          w=0.5u  l=98u   b=0
xrh4   vhb    vh2    vss     rppd          w=0.5u  l=98u   b=0
xvhn   vh2    hold   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
* one transmission gate each; l=0.3u for leakage
xcxn   x      hold   vh   vss  sg13_lv_nmos  w=2u  l=0.3u  ng=1
xcxp   x      holdb  vh   vdd  sg13_lv_pmos  w=4u  l=0.3u  ng=1
xcnn   n      hold   vh   vss  sg13_lv_nmos  w=2u  l=0.3u  ng=1
xcnp   n      holdb  vh   vdd  sg13_lv_pmos  w=4u  l=0.3u  ng=1
xczn   z      hold   vh   vss  sg13_lv_nmos  w=2u  l=0.3u  ng=1
xczp   z      holdb  vh   vdd  sg13_lv_pmos  w=4u  l=0.3u  ng=1

*---- power-off reset ---------------------------------------------------------
* A fast fall couples hold below vss and leaves vgb and vbn charged, and on
* the return the replica would then run before the hold. vmid outlives the
* supply by microseconds: once vdd is a threshold under it, poff rises and
* clears these nodes to vss, as a first power-up finds them.
* own n-well at vmid
xpo    poff   vdd    vmid vmid sg13_lv_pmos  w=1u  l=0.13u ng=1
* poff at vss while vdd is up, in a 0.55 V dip too
xpol   poff   vdd    vss  vss  sg13_lv_nmos  w=0.5u l=1u   ng=1
* gates at vmid, 0.54 V at ss_cold
xpog   vgb    poff   vss  vss  sg13_lv_nmos  w=2u  l=0.13u ng=1
xpon   vbn    poff   vss  vss  sg13_lv_nmos  w=2u  l=0.13u ng=1
xpoh   hold   poff   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
xpob   holdb  poff   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
xpok   ok     poff   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1
* minimum length: this kit's nMOS leaks least there (1.1 nA at ff_hot,
* 6.4 nA at l=0.3u); the delay's sink is about 70 nA at tt
xpot   tc     poff   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1

.ends bias
