* cdu block run: input impedances and current gains of both conveyors in
* place, on the project's bias.
* p: the mixer's Norton source (50 kOhm || 1 pF to a quiet vdd/2 node) drives
*    p; x carries C1 (2.9 pF to vss) and R1 (rppd, as in the top level) to n.
* n: takes In from R1; z goes into an ideal vdd/2 (OTA3's loop holds z there
*    at DC), zc into an ideal vdd - 0.45 V (outmirror's pMOS diode).
* Zin is v(pin)/i(into pin); the gains carry the ideal sign removed, so
* 1 at 0 deg is ideal: gain_p = -i_out(x)/i(p), gain_n = -i_out(z)/In,
* gain_zc = (current sunk from zc)/In; a negative phase is a lag.
* gain_p_src divides by the Norton source current instead of i(p).
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/bias.spice
.include ../../cells/cdu.spice

vdd vdd 0 {vdd}
vddc vdd vddu 0
vq vq 0 {vdd/2}
ib vdd ibias 10u
xb vdd 0 ibias vmid vgb vbp vbpc vbn vbnc xl nl zl vgb srep srep bias

xu vddu 0 vmid vgb vbp vbpc vbn vbnc p x n z zc p n cdu
* the input wells' junctions, as the top level's cwpb, cwnb and cwm
cwpb p 0 36f
cwnb n 0 44f
cwm vmid 0 216f

* mixer Norton source into p, with an ammeter at the pin
isrc vq pl dc 0 ac 1
rsrc pl vq 50k
csrc pl vq 1p
vmp pl p 0
* x: ammeter, C1, R1 to n, ammeter into n
vmx x xl dc 0 ac 0
c1 xl 0 2.9p
xr1 xl nl 0 rppd w=1u l=233.3u b=0
vmn nl n 0
* z and zc
vmz z zl dc 0 ac 0
vzl zl 0 {vdd/2}
vmzc zcl zc 0
vzcl zcl 0 {vdd-0.45}

.control
op
let idd_cdu_ua = 1e6*i(vddc)
let off_p_mv = 1000*(v(p)-v(vmid))
let off_n_mv = 1000*(v(n)-v(vmid))
let izc_dc_ua = 1e6*i(vmzc)
print idd_cdu_ua
print off_p_mv
print off_n_mv
print izc_dc_ua
* the largest |Zin| over each band (10 kHz steps, band edge included)
ac lin 300 10k 3meg
let zin_p_max_ohm = vecmax(mag(v(p)/i(vmp)))
print zin_p_max_ohm
ac lin 900 10k 9meg
let zin_n_max_ohm = vecmax(mag(v(n)/i(vmn)))
print zin_n_max_ohm
* |Zin(p)| at 1, 2, 3 MHz
ac lin 1 1meg 1meg
let zin_p_1m_ohm = mag(v(p)/i(vmp))
print zin_p_1m_ohm
ac lin 1 2meg 2meg
let zin_p_2m_ohm = mag(v(p)/i(vmp))
print zin_p_2m_ohm
ac lin 1 3meg 3meg
let zin_p_3m_ohm = mag(v(p)/i(vmp))
print zin_p_3m_ohm
* |Zin(n)| at 3, 6, 9 MHz
ac lin 1 3meg 3meg
let zin_n_3m_ohm = mag(v(n)/i(vmn))
print zin_n_3m_ohm
ac lin 1 6meg 6meg
let zin_n_6m_ohm = mag(v(n)/i(vmn))
print zin_n_6m_ohm
ac lin 1 9meg 9meg
let zin_n_9m_ohm = mag(v(n)/i(vmn))
print zin_n_9m_ohm
* gains and phases at f0(n=1) and f0(n=4); the reactive part of Zin(n),
* whose lag Im(Zin(n))/R1 adds to the resonator loop's excess phase
ac lin 1 1.1meg 1.1meg
let gain_p_1m1 = mag(-i(vmx)/i(vmp))
let gain_p_1m1_deg = 180/pi*ph(-i(vmx)/i(vmp))
let gain_p_src_1m1 = mag(-i(vmx))
let gain_p_src_1m1_deg = 180/pi*ph(-i(vmx))
let gain_n_1m1 = mag(-i(vmz)/i(vmn))
let gain_n_1m1_deg = 180/pi*ph(-i(vmz)/i(vmn))
let gain_zc_1m1 = mag(i(vmzc)/i(vmn))
let gain_zc_1m1_deg = 180/pi*ph(i(vmzc)/i(vmn))
let zin_n_im_1m1_ohm = imag(v(n)/i(vmn))
print gain_p_1m1
print gain_p_1m1_deg
print gain_p_src_1m1
print gain_p_src_1m1_deg
print gain_n_1m1
print gain_n_1m1_deg
print gain_zc_1m1
print gain_zc_1m1_deg
print zin_n_im_1m1_ohm
ac lin 1 2.2meg 2.2meg
let gain_p_2m2 = mag(-i(vmx)/i(vmp))
let gain_p_2m2_deg = 180/pi*ph(-i(vmx)/i(vmp))
let gain_p_src_2m2 = mag(-i(vmx))
let gain_p_src_2m2_deg = 180/pi*ph(-i(vmx))
let gain_n_2m2 = mag(-i(vmz)/i(vmn))
let gain_n_2m2_deg = 180/pi*ph(-i(vmz)/i(vmn))
let gain_zc_2m2 = mag(i(vmzc)/i(vmn))
let gain_zc_2m2_deg = 180/pi*ph(i(vmzc)/i(vmn))
let zin_n_im_2m2_ohm = imag(v(n)/i(vmn))
print gain_p_2m2
print gain_p_2m2_deg
print gain_p_src_2m2
print gain_p_src_2m2_deg
print gain_n_2m2
print gain_n_2m2_deg
print gain_zc_2m2
print gain_zc_2m2_deg
print zin_n_im_2m2_ohm
* ---- the model's figures at each state's f0, complex (re, im)
* zin_p, zin_n: input impedances; g_p: -i_out(x)/i(p); g_n: -i_out(z)/In;
* g_zc: current sunk from zc over In; y_x, y_z: the conveyors' own
* admittance at x and z, each driven in turn with the source off
ac lin 1 1.1meg 1.1meg
let zin_p_n1_re_ohm = real(v(p)/i(vmp))
let zin_p_n1_im_ohm = imag(v(p)/i(vmp))
print zin_p_n1_re_ohm
print zin_p_n1_im_ohm
let zin_n_n1_re_ohm = real(v(n)/i(vmn))
let zin_n_n1_im_ohm = imag(v(n)/i(vmn))
print zin_n_n1_re_ohm
print zin_n_n1_im_ohm
let g_p_n1_re = real(-i(vmx)/i(vmp))
let g_p_n1_im = imag(-i(vmx)/i(vmp))
print g_p_n1_re
print g_p_n1_im
let g_n_n1_re = real(-i(vmz)/i(vmn))
let g_n_n1_im = imag(-i(vmz)/i(vmn))
print g_n_n1_re
print g_n_n1_im
let g_zc_n1_re = real(i(vmzc)/i(vmn))
let g_zc_n1_im = imag(i(vmzc)/i(vmn))
print g_zc_n1_re
print g_zc_n1_im
alter isrc acmag=0
alter vmx acmag=1
ac lin 1 1.1meg 1.1meg
let y_x_n1_re_us = 1e6*real(-i(vmx)/v(x))
let y_x_n1_im_us = 1e6*imag(-i(vmx)/v(x))
print y_x_n1_re_us
print y_x_n1_im_us
alter vmx acmag=0
alter vmz acmag=1
ac lin 1 1.1meg 1.1meg
let y_z_n1_re_us = 1e6*real(-i(vmz)/v(z))
let y_z_n1_im_us = 1e6*imag(-i(vmz)/v(z))
print y_z_n1_re_us
print y_z_n1_im_us
alter vmz acmag=0
alter isrc acmag=1
ac lin 1 1.5556meg 1.5556meg
let zin_p_n2_re_ohm = real(v(p)/i(vmp))
let zin_p_n2_im_ohm = imag(v(p)/i(vmp))
print zin_p_n2_re_ohm
print zin_p_n2_im_ohm
let zin_n_n2_re_ohm = real(v(n)/i(vmn))
let zin_n_n2_im_ohm = imag(v(n)/i(vmn))
print zin_n_n2_re_ohm
print zin_n_n2_im_ohm
let g_p_n2_re = real(-i(vmx)/i(vmp))
let g_p_n2_im = imag(-i(vmx)/i(vmp))
print g_p_n2_re
print g_p_n2_im
let g_n_n2_re = real(-i(vmz)/i(vmn))
let g_n_n2_im = imag(-i(vmz)/i(vmn))
print g_n_n2_re
print g_n_n2_im
let g_zc_n2_re = real(i(vmzc)/i(vmn))
let g_zc_n2_im = imag(i(vmzc)/i(vmn))
print g_zc_n2_re
print g_zc_n2_im
alter isrc acmag=0
alter vmx acmag=1
ac lin 1 1.5556meg 1.5556meg
let y_x_n2_re_us = 1e6*real(-i(vmx)/v(x))
let y_x_n2_im_us = 1e6*imag(-i(vmx)/v(x))
print y_x_n2_re_us
print y_x_n2_im_us
alter vmx acmag=0
alter vmz acmag=1
ac lin 1 1.5556meg 1.5556meg
let y_z_n2_re_us = 1e6*real(-i(vmz)/v(z))
let y_z_n2_im_us = 1e6*imag(-i(vmz)/v(z))
print y_z_n2_re_us
print y_z_n2_im_us
alter vmz acmag=0
alter isrc acmag=1
ac lin 1 1.9053meg 1.9053meg
let zin_p_n3_re_ohm = real(v(p)/i(vmp))
let zin_p_n3_im_ohm = imag(v(p)/i(vmp))
print zin_p_n3_re_ohm
print zin_p_n3_im_ohm
let zin_n_n3_re_ohm = real(v(n)/i(vmn))
let zin_n_n3_im_ohm = imag(v(n)/i(vmn))
print zin_n_n3_re_ohm
print zin_n_n3_im_ohm
let g_p_n3_re = real(-i(vmx)/i(vmp))
let g_p_n3_im = imag(-i(vmx)/i(vmp))
print g_p_n3_re
print g_p_n3_im
let g_n_n3_re = real(-i(vmz)/i(vmn))
let g_n_n3_im = imag(-i(vmz)/i(vmn))
print g_n_n3_re
print g_n_n3_im
let g_zc_n3_re = real(i(vmzc)/i(vmn))
let g_zc_n3_im = imag(i(vmzc)/i(vmn))
print g_zc_n3_re
print g_zc_n3_im
alter isrc acmag=0
alter vmx acmag=1
ac lin 1 1.9053meg 1.9053meg
let y_x_n3_re_us = 1e6*real(-i(vmx)/v(x))
let y_x_n3_im_us = 1e6*imag(-i(vmx)/v(x))
print y_x_n3_re_us
print y_x_n3_im_us
alter vmx acmag=0
alter vmz acmag=1
ac lin 1 1.9053meg 1.9053meg
let y_z_n3_re_us = 1e6*real(-i(vmz)/v(z))
let y_z_n3_im_us = 1e6*imag(-i(vmz)/v(z))
print y_z_n3_re_us
print y_z_n3_im_us
alter vmz acmag=0
alter isrc acmag=1
ac lin 1 2.2meg 2.2meg
let zin_p_n4_re_ohm = real(v(p)/i(vmp))
let zin_p_n4_im_ohm = imag(v(p)/i(vmp))
print zin_p_n4_re_ohm
print zin_p_n4_im_ohm
let zin_n_n4_re_ohm = real(v(n)/i(vmn))
let zin_n_n4_im_ohm = imag(v(n)/i(vmn))
print zin_n_n4_re_ohm
print zin_n_n4_im_ohm
let g_p_n4_re = real(-i(vmx)/i(vmp))
let g_p_n4_im = imag(-i(vmx)/i(vmp))
print g_p_n4_re
print g_p_n4_im
let g_n_n4_re = real(-i(vmz)/i(vmn))
let g_n_n4_im = imag(-i(vmz)/i(vmn))
print g_n_n4_re
print g_n_n4_im
let g_zc_n4_re = real(i(vmzc)/i(vmn))
let g_zc_n4_im = imag(i(vmzc)/i(vmn))
print g_zc_n4_re
print g_zc_n4_im
alter isrc acmag=0
alter vmx acmag=1
ac lin 1 2.2meg 2.2meg
let y_x_n4_re_us = 1e6*real(-i(vmx)/v(x))
let y_x_n4_im_us = 1e6*imag(-i(vmx)/v(x))
print y_x_n4_re_us
print y_x_n4_im_us
alter vmx acmag=0
alter vmz acmag=1
ac lin 1 2.2meg 2.2meg
let y_z_n4_re_us = 1e6*real(-i(vmz)/v(z))
let y_z_n4_im_us = 1e6*imag(-i(vmz)/v(z))
print y_z_n4_re_us
print y_z_n4_im_us
alter vmz acmag=0
alter isrc acmag=1
* the run's CPU time
rusage time
.endc
.end
