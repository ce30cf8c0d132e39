* bias: cascoded bias distribution, replica gate bias of the bulk-driven pMOS,
* mid-rail vmid, power-on hold.  IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V.
*
* Ports: vdd vss ibias vmid vgb vbp vbpc vbn vbnc x n z vga srep ainm
*   ibias  10 uA sourced into the pin; the pin itself is vbnc
*   vmid   vdd/2, rppd divider and two RC sections; wells and gates only
*   vgb    gate of every bulk-driven pMOS (l=0.5u, 0.25 uA/um, well at vmid:
*          source at vmid + 0.1 V*vdd/1.2 V), about 250 um of gates outside
*   vbp, vbpc  gate and cascode gate of PU (w=2u l=2u) / PUC (w=2u l=0.5u): 2 uA
*   vbn, vbnc  gate and cascode gate of NU (w=1u l=2u) / NUC (w=1u l=0.5u): 2 uA
*   x, n, z    clamped to vdd/2 while hold is high (vh: a switched copy of
*              the divider, equal to vmid at DC within 1 mV)
* While hold is high (about 20 us after the supply ramp ends) x, n and z sit
* at vdd/2, vbp at vdd, vbn and vgb at vss (vgb low: see xpdg).
*
* The one amplifier loop (replica gate drive) comes out on two pairs of pins
* so that a stability bench can cut it in place; the top level joins each
* pair on one net:
*   vga  amplifier output (the gate-drive and compensation node) | vgb  replica gate
*   srep replica source                                          | ainm amplifier input (-)

.subckt bias vdd vss ibias vmid vgb vbp vbpc vbn vbnc x n z vga srep ainm

*** nMOS reference: ibias through a low-voltage cascode (5 NU + 5 NUC).
* rbn drops 10 uA * 15.7 kOhm = 0.157 V between vbnc and vbn_r (the pin joins
* vbnc through xrin, 1.6 mV):
* with Vgs(NU) - Vgs(NUC) about 0.01-0.03 V this leaves NU's drain at about
* 0.17 V in every copy, the reference included, so the copies match it.
xrin ibias vbnc vss rppd w=2u l=1u b=0
xrbn vbnc vbn_r vss rppd w=1u l=61u b=0
xmnc0 vbn_r vbnc nr vss sg13_lv_nmos w=5u l=0.5u ng=5
xmn0 nr vbn_r vss vss sg13_lv_nmos w=5u l=2u ng=5

* vbn: series switch (on: gate at vdd, source below 0.45 V) and pull-down
xsn vbn_r holdb vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdn vbn hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* bias line decoupling against vss (the NU sources' rail)
xcbn vbn vss cap_cmim w=20u l=20u
xcbnc vbnc vss cap_cmim w=20u l=20u

*** pMOS reference: one NU+NUC copy (on the switched vbn, so it is off in
* hold and from the first volts of the ramp) sinks 2 uA from a PU+PUC
* low-voltage cascode; rbp drops 2 uA * 50 kOhm = 0.1 V
* from vbp to vbpc (Vsg(PUC)+0.18 V - Vsg(PU) is 0.08-0.12 V over corners).
* vbp is this branch's diode node: the hold pull-up parks it at vdd.
xmn1 n1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
xmnc1 vbpc vbnc n1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xrbp vbp vbpc vss rppd w=0.5u l=98u b=0
xmpc0 vbp vbpc pr vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmp0 pr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* hold: vbp to vdd (the sink is off too, vbn at vss)
xpup vbp holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcbp vbp vdd cap_cmim w=20u l=20u
xcbpc vbpc vdd cap_cmim w=20u l=20u

*** mid-rail divider: 12 equal rppd units of 50 kOhm (2 uA at 1.2 V)
* bottom 6 -> vm0 = vdd/2; next 1 -> vr0 = 7/12 vdd = vdd/2 + 0.1 V*vdd/1.2 V
xrd1 vss d1 vss rppd w=0.5u l=98u b=0
xrd2 d1 d2 vss rppd w=0.5u l=98u b=0
xrd3 d2 d3 vss rppd w=0.5u l=98u b=0
xrd4 d3 d4 vss rppd w=0.5u l=98u b=0
xrd5 d4 d5 vss rppd w=0.5u l=98u b=0
xrd6 d5 vm0 vss rppd w=0.5u l=98u b=0
xrd7 vm0 vr0 vss rppd w=0.5u l=98u b=0
xrd8 vr0 d8 vss rppd w=0.5u l=98u b=0
xrd9 d8 d9 vss rppd w=0.5u l=98u b=0
xrd10 d9 d10 vss rppd w=0.5u l=98u b=0
xrd11 d10 d11 vss rppd w=0.5u l=98u b=0
xrd12 d11 vdd vss rppd w=0.5u l=98u b=0
* vmid: section 1 = divider (150 kOhm) with 3 pF, section 2 = 100 kOhm with 6 pF
* (tau 0.45 us and 0.6 us: 10 mV at 1.8 MHz on vdd leaves about 0.15 mV)
xcm0 vm0 vss cap_cmim w=44u l=44u
xrm1 vm0 vm1 vss rppd w=0.5u l=98u b=0
xrm2 vm1 vmid vss rppd w=0.5u l=98u b=0
xcm1 vmid vss cap_cmim w=44u l=44u
xcm2 vmid vss cap_cmim w=44u l=44u
* vref: section 1 = divider (146 kOhm) with 2 pF, section 2 = 250 kOhm with 2 pF
xcr0 vr0 vss cap_cmim w=36u l=36u
xrr1 vr0 vr1 vss rppd w=0.5u l=98u b=0
xrr2 vr1 vr2 vss rppd w=0.5u l=98u b=0
xrr3 vr2 vr3 vss rppd w=0.5u l=98u b=0
xrr4 vr3 vr4 vss rppd w=0.5u l=98u b=0
xrr5 vr4 vref vss rppd w=0.5u l=98u b=0
xcr1 vref vss cap_cmim w=36u l=36u

*** BD replica: l=0.5u, 8 um at 0.25 uA/um = 2 uA fed by a PU+PUC copy of
* its own reference (vbpr/vbpcr, built like vbp/vbpc but with no load but the
* replica, so the replica has its full current within 0.2 us of release while
* the loaded vbp line takes about 1-2 us: vgb is lifted before the tails
* come on), well at vmid, drain into an nMOS diode (drain near 0.4 V
* like a pair's load)
xmn2 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
xmnc2 vbpcr vbnc n2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xrbr vbpr vbpcr vss rppd w=0.5u l=98u b=0
xmpc2 vbpr vbpcr pr2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmp2 pr2 vbpr vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmpr ps1 vbpr vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmprc srep vbpcr ps1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xrep drep vgb srep vmid sg13_lv_pmos w=8u l=0.5u ng=2
xmnd drep drep vss vss sg13_lv_nmos w=1u l=1u ng=1
* hold: replica source to vss (sinks its 2 uA) so that its well junction
* stays reversed while vmid lags the ramp
xpds srep hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

*** gate-drive amplifier: symmetric OTA, nMOS pair (inputs near 0.58 vdd,
* tail at 0.2 V or more; tail on vbn, off in hold),
* output swings 0.1 V to vdd-0.15 V (vgb is 0.2-0.5 V).
* ainm (replica source) on the inverting side: source high -> vgb low.
* Mirrors at l=2u for gain (loop gain 30-34 dB) and low systematic offset.
* Single stage: the dominant pole is vga/vgb with the BD gates (about 2 pF)
* and xcg (4 pF; the first cut's 1 pF gave 84-87 deg, crossover 1.7-3.2 MHz).
xmt tl vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
xm1 a1 ainm tl vss sg13_lv_nmos w=4u l=1u ng=2
xm2 a2 vref tl vss sg13_lv_nmos w=4u l=1u ng=2
xp1 a1 a1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xp2 a2 a2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xp3 a3 a1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xp4 vga a2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xn3 a3 a3 vss vss sg13_lv_nmos w=1u l=2u ng=1
xn4 vga a3 vss vss sg13_lv_nmos w=1u l=2u ng=1
* vgb decoupling to vss (vgb is referred to vmid, which is filtered to vss).
* 4 pF, not 1 pF: at the release of hold the nMOS sinks (vbn) come on at
* once while the loaded vbp line takes about 1 us to come down from vdd, so
* the n conveyor's output pulls n down for a moment; with vgb rising fast
* its bulk-driven sources were already up and n's well sat 396 mV under
* them (startup, ff_cold). Slewing vgb over about 1.5 us keeps it at 196 mV.
xcg vgb vss cap_cmim w=52u l=52u
* hold: vgb to vss.  With the tails off (vbp at vdd) every BD device is on
* and its source rests on its drain, below its well.  (With vgb at vdd the
* sources float up on the PU's off-leakage until the source-well diode carries
* it: 0.35-0.48 V forward in the ramp bench.)  At release the loop lifts vgb
* from below, so no BD source overshoots vmid + 0.1 V while the tails start.
xpdg vgb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1

*** power-on hold: 2.6 pF from vdd to tc follows the ramp; a 1/40 copy of NU
* (8 x w=0.5u l=5u in series, gate vbn_r, about 70 nA) discharges it; a Schmitt
* trigger flips at about 0.34 vdd, 18-30 us after the ramp ends (vmid is
* within 1 mV 9-15 us after the ramp ends).
xct vdd tc cap_cmim w=41u l=41u
xmt1 tc vbn_r t1 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt2 t1 vbn_r t2 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt3 t2 vbn_r t3 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt4 t3 vbn_r t4 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt5 t4 vbn_r t5 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt6 t5 vbn_r t6 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt7 t6 vbn_r t7 vss sg13_lv_nmos w=0.5u l=5u ng=1
xmt8 t7 vbn_r vss vss sg13_lv_nmos w=0.5u l=5u ng=1
* Schmitt trigger tc -> hb0 (inverting)
xsp1 sp tc vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
xsp2 hb0 tc sp vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
xsn2 hb0 tc sn vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xsn1 sn tc vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xsp3 sp hb0 vss vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
xsn3 sn hb0 vdd vss sg13_lv_nmos w=0.5u l=0.2u ng=1
* estimated wire loads of the trigger's nodes (until drawn): without them
* its regenerative flip had no capacitance to slew and ngspice stopped
* with 'timestep too small' at the release (startup bench, ss and ff)
cwhb0 hb0 vss 5f
cwsp sp vss 2f
cwsn sn vss 2f
cwtc tc vss 2f
* hold = not hb0, holdb = not hold
xih_p hold hb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xih_n hold hb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xib_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xib_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* keep hold high and holdb low while vdd is still below the thresholds
xchd hold vdd cap_cmim w=10u l=10u
xchb holdb vss cap_cmim w=10u l=10u

*** clamps: x, n, z to vh, one transmission gate each (l=0.3u for leakage).
* vh is a second vdd/2 divider (2 x 100 kOhm, 6 uA) switched on only during
* hold: stiff enough to carry C1, C2 and n along the ramp without loading
* vmid's filter; it floats (both switches off) after release.
xvhp vh1 holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrh1 vh1 vha vss rppd w=0.5u l=98u b=0
xrh2 vha vh vss rppd w=0.5u l=98u b=0
xrh3 vh vhb vss rppd w=0.5u l=98u b=0
xrh4 vhb vh2 vss rppd w=0.5u l=98u b=0
xvhn vh2 hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcxn x hold vh vss sg13_lv_nmos w=2u l=0.3u ng=1
xcxp x holdb vh vdd sg13_lv_pmos w=4u l=0.3u ng=1
xcnn n hold vh vss sg13_lv_nmos w=2u l=0.3u ng=1
xcnp n holdb vh vdd sg13_lv_pmos w=4u l=0.3u ng=1
xczn z hold vh vss sg13_lv_nmos w=2u l=0.3u ng=1
xczp z holdb vh vdd sg13_lv_pmos w=4u l=0.3u ng=1

.ends bias
