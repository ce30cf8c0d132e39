*-------------------------------------------------------------------------------
* band_select_tr.sp  routed decoder: enable skew and static current
*-------------------------------------------------------------------------------
.param vdd=1.2 tstep=20n tedge=100p
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../cells/band_select.spice

*---- supply and select ---------------------------------------------------------
* codes 0 1 0 2 0 3 1 2 1 3 2 3 0: every ordered pair once, 20 ns each
vdd   vdd    0      {vdd}
vs1   nsel1  0      pwl(0 0  {3*tstep} 0  {3*tstep+tedge} {vdd}  {4*tstep} {vdd}  {4*tstep+tedge} 0
+                   {5*tstep} 0  {5*tstep+tedge} {vdd}  {6*tstep} {vdd}  {6*tstep+tedge} 0
+                   {7*tstep} 0  {7*tstep+tedge} {vdd}  {8*tstep} {vdd}  {8*tstep+tedge} 0
+                   {9*tstep} 0  {9*tstep+tedge} {vdd}  {12*tstep} {vdd} {12*tstep+tedge} 0)
vs0   nsel0  0      pwl(0 0  {1*tstep} 0  {1*tstep+tedge} {vdd}  {2*tstep} {vdd}  {2*tstep+tedge} 0
+                   {5*tstep} 0  {5*tstep+tedge} {vdd}  {7*tstep} {vdd}  {7*tstep+tedge} 0
+                   {8*tstep} 0  {8*tstep+tedge} {vdd}  {10*tstep} {vdd} {10*tstep+tedge} 0
+                   {11*tstep} 0 {11*tstep+tedge} {vdd} {12*tstep} {vdd} {12*tstep+tedge} 0)
xdut  vdd 0 nsel1 nsel0 en1 en2 en3 en1b en2b en3b band_select

*---- loads: one unit's transmission gate each -----------------------------------
* as in ota3.spice: nMOS 1u/0.2u on en_k, pMOS 8u/0.2u ng=2 on en_kb
xl1   0    en1   0    0    sg13_lv_nmos  w=1u  l=0.2u  ng=1
xl2   0    en2   0    0    sg13_lv_nmos  w=1u  l=0.2u  ng=1
xl3   0    en3   0    0    sg13_lv_nmos  w=1u  l=0.2u  ng=1
xl1b  vdd  en1b  vdd  vdd  sg13_lv_pmos  w=8u  l=0.2u  ng=2
xl2b  vdd  en2b  vdd  vdd  sg13_lv_pmos  w=8u  l=0.2u  ng=2
xl3b  vdd  en3b  vdd  vdd  sg13_lv_pmos  w=8u  l=0.2u  ng=2

.control
set num_threads=1
tran 2p 260n
*---- skew: time with en_k and en_kb on the same side of mid-rail ------------------
* integrated over a window after each select edge; resolution one time step
let half = 0.6
let same1 = (v(en1) gt half) eq (v(en1b) gt half)
let same2 = (v(en2) gt half) eq (v(en2b) gt half)
let same3 = (v(en3) gt half) eq (v(en3b) gt half)
let n = 1
let skew1 = 0
let skew2 = 0
let skew3 = 0
while n < 13
  let t1 = n * 20n - 1n
  let t2 = n * 20n + 15n
  meas tran s1 integ same1 from=$&t1 to=$&t2
  meas tran s2 integ same2 from=$&t1 to=$&t2
  meas tran s3 integ same3 from=$&t1 to=$&t2
  if s1 gt skew1
    let skew1 = s1
  end
  if s2 gt skew2
    let skew2 = s2
  end
  if s3 gt skew3
    let skew3 = s3
  end
  let n = n + 1
end
*---- static current at each code -------------------------------------------------
meas tran i0 avg i(vdd) from=15n to=19n
meas tran i1 avg i(vdd) from=35n to=39n
meas tran i2 avg i(vdd) from=75n to=79n
meas tran i3 avg i(vdd) from=115n to=119n
let skew_en1_ps = skew1 * 1e12
let skew_en2_ps = skew2 * 1e12
let skew_en3_ps = skew3 * 1e12
let idd_code0_na = -i0 * 1e9
let idd_code1_na = -i1 * 1e9
let idd_code2_na = -i2 * 1e9
let idd_code3_na = -i3 * 1e9
print skew_en1_ps skew_en2_ps skew_en3_ps
print idd_code0_na idd_code1_na idd_code2_na idd_code3_na
.endc
.end
