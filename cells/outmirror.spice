*-------------------------------------------------------------------------------
* outmirror.spice  low-voltage cascode output mirrors
*-------------------------------------------------------------------------------
.subckt outmirror vdd vss vbp vbpc vbn vbnc zc xm ibp ilp
* pMOS slice: main w=2u l=0.5u, short for a fast mirror pole
* cascode w=3u l=0.5u: wide, so that its low Vsg leaves the main device
* saturated (vbpc = vbp - 0.1 V), two of them over each of zc's slices

*---- zc -> ibp, 1:1 -----------------------------------------------------------
* one main slice each, at 5 uA
* Small gates: zc's capacitance times the diode's nonlinear Vsg adds second
* harmonic to ibp (four l=1u slices made 13 nA at n=4, ff_hot, against 4 nA).
xp1   a1   zc    vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1
xp1c  zc   vbpc  a1   vdd  sg13_lv_pmos  w=6u   l=0.5u  ng=2
xp2   a2   zc    vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1
xp2c  ibp  vbpc  a2   vdd  sg13_lv_pmos  w=6u   l=0.5u  ng=2

*---- xm quiescent sink --------------------------------------------------------
* NU + NUC, 2 uA, so both signs of I_LP pass
xn1   s1   vbn   vss  vss  sg13_lv_nmos  w=1u   l=2u    ng=1
xn1c  xm   vbnc  s1   vss  sg13_lv_nmos  w=1u   l=0.5u  ng=1

*---- xm -> ilp, 1:4 -----------------------------------------------------------
* one slice to four
* xp3c is 6 mV into triode at ff_hot (make headroom); it sits in the
* diode branch, where it moves the 1:4 ratio a little
xp3   a3   xm    vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1
xp3c  xm   vbpc  a3   vdd  sg13_lv_pmos  w=3u   l=0.5u  ng=1
xp4   a4   xm    vdd  vdd  sg13_lv_pmos  w=8u   l=0.5u  ng=4
xp4c  ilp  vbpc  a4   vdd  sg13_lv_pmos  w=12u  l=0.5u  ng=4

.ends outmirror
