*-------------------------------------------------------------------------------
* outmirror.spice  low-voltage cascode output mirrors
*-------------------------------------------------------------------------------
.subckt outmirror vdd vss vbp vbpc vbn vbnc zc xm ibp ilp
* pMOS slice at zc: main w=2u l=0.5u, short for a fast mirror pole
* cascode w=3u l=0.5u: wide, so that its low Vsg leaves the main device
* saturated (vbpc = vbp - 0.1 V), one over each of zc's slices

*---- zc -> ibp, 1:1 -----------------------------------------------------------
* two main slices each, at 5 uA
* Small gates: zc's capacitance times the diode's nonlinear Vsg adds second
* harmonic to ibp (four l=1u slices made 13 nA at n=4, ff_hot, against 4 nA).
* With one slice each, xp1 sat 12 mV above vdsat in a mismatch sample at
* ff_hot, and the peaks' triode made ibp's THD -38.7 dB (design notes).
xp1   a1   zc    vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u  ng=2
xp1c  zc   vbpc  a1   vdd  sg13_lv_pmos  w=6u   l=0.5u  ng=2
xp2   a2   zc    vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u  ng=2
xp2c  ibp  vbpc  a2   vdd  sg13_lv_pmos  w=6u   l=0.5u  ng=2

*---- xm quiescent sink --------------------------------------------------------
* NU + NUC, 2 uA, so both signs of I_LP pass
xn1   s1   vbn   vss  vss  sg13_lv_nmos  w=1u   l=2u    ng=1
xn1c  xm   vbnc  s1   vss  sg13_lv_nmos  w=1u   l=0.5u  ng=1

*---- xm -> ilp, 1:4 -----------------------------------------------------------
* one small slice to four
* 0.5u x 0.5u: their Vsg holds xm 0.55 V or more below vdd, which leaves
* OTA3's xp2c 170 mV or more above vdsat (2 mV with 2u slices, ff_hot).
* With 2u slices ilp's HD2 was -37 dB at ff_hot (design notes).
* xp3 and xp4 are up to 73 mV into triode (ff_hot, make headroom), both at
* one vds while a3 = a4. A mismatch between a3 and a4 then adds HD2. A 12u
* cascode over xp3, which saturated both, put HD2 on vbpc through its gate.
xp3   a3   xm    vdd  vdd  sg13_lv_pmos  w=0.5u l=0.5u  ng=1
xp3c  xm   vbpc  a3   vdd  sg13_lv_pmos  w=3u   l=0.5u  ng=1
xp4   a4   xm    vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=4
xp4c  ilp  vbpc  a4   vdd  sg13_lv_pmos  w=12u  l=0.5u  ng=4

*---- diode quiescent, 2 uA at a3 and 8 uA at a4 -------------------------------
* xp3 carries 4 uA - I_LP/4, so xm moves less; xp3c and ilp keep 2 uA and
* 8 uA. xp3c and xp4c carry one density, so a3 = a4 over the swing.
* Lowpass THD under mismatch follows this quiescent: with 3 uA, samples
* whose xm offset took xp3 lower read down to -37.9 dB (design notes 11.6).
* one NU, 2 uA; whole units, so a3 tracks a4 by construction
xn3   s3   vbn   vss  vss  sg13_lv_nmos  w=1u   l=2u    ng=1
xn3c  a3   vbnc  s3   vss  sg13_lv_nmos  w=1u   l=0.5u  ng=1
* 4 NU + NUC, 8 uA
xn4   s4   vbn   vss  vss  sg13_lv_nmos  w=4u   l=2u    ng=4
xn4c  a4   vbnc  s4   vss  sg13_lv_nmos  w=4u   l=0.5u  ng=4

.ends outmirror
