* bias block run: operating point of the shared bias nets and the supply current
* ibias 10 uA from vdd (counted in idd); vgb loaded by 250 um of BD gates
* (l=0.5u, 0.25 uA/um, well at vmid, fed by 31 PU+PUC on their own supply);
* one PU+PUC and one NU+NUC test copy with their drains 0.35 V from the rails.
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/bias.spice

vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
ib vdd ibias 10u
xb vdd 0 ibias vmid vgb vbp vbpc vbn vbnc x n z vgb srep srep bias

* load on vgb, vbp, vbpc: 250 um of bulk-driven pMOS and their tails
xpl pl vbp vddl vddl sg13_lv_pmos w=62u l=2u ng=31
xplc sbd vbpc pl vddl sg13_lv_pmos w=62u l=0.5u ng=31
xbd dbd vgb sbd vmid sg13_lv_pmos w=250u l=0.5u ng=24
xbdl dbd dbd 0 0 sg13_lv_nmos w=30u l=1u ng=6
* x, n, z carry C1, 1 pF and C2
cx x 0 2.9p
cn n 0 1p
cz z 0 3.3p

* unit test copies
xpu pm1 vbp vddl vddl sg13_lv_pmos w=2u l=2u ng=1
xpuc dpu vbpc pm1 vddl sg13_lv_pmos w=2u l=0.5u ng=1
vdpu dpu 0 {vdd-0.35}
xnu nm1 vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1
xnuc dnu vbnc nm1 0 sg13_lv_nmos w=1u l=0.5u ng=1
vdnu vnu dnu 0
vnu vnu 0 0.35

.control
op
let vmid_v = v(vmid)
let vgb_v = v(vgb)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vsw_rep_mv = 1000*(v(srep)-v(vmid))
let vsw_target_mv = 1000*0.1*v(vdd)/1.2
let vsw_load_mv = 1000*(v(sbd)-v(vmid))
let idd_ua = -1e6*i(vdd)
let ipu_ua = 1e6*i(vdpu)
let inu_ua = 1e6*i(vdnu)
let pu_drop_v = v(vddl)-v(pm1)
let nu_drop_v = v(nm1)
let hold_v = v(xb.hold)
print vmid_v
print vgb_v
print vbp_v
print vbpc_v
print vbn_v
print vbnc_v
print vsw_rep_mv
print vsw_target_mv
print vsw_load_mv
print idd_ua
print ipu_ua
print inu_ua
print pu_drop_v
print nu_drop_v
print hold_v
* ---- vmid per volt on vdd at each state's f0 (re, im)
ac lin 1 1.1meg 1.1meg
let vmid_n1_re = real(v(vmid))
let vmid_n1_im = imag(v(vmid))
print vmid_n1_re
print vmid_n1_im
ac lin 1 1.5556meg 1.5556meg
let vmid_n2_re = real(v(vmid))
let vmid_n2_im = imag(v(vmid))
print vmid_n2_re
print vmid_n2_im
ac lin 1 1.9053meg 1.9053meg
let vmid_n3_re = real(v(vmid))
let vmid_n3_im = imag(v(vmid))
print vmid_n3_re
print vmid_n3_im
ac lin 1 2.2meg 2.2meg
let vmid_n4_re = real(v(vmid))
let vmid_n4_im = imag(v(vmid))
print vmid_n4_re
print vmid_n4_im
* the run's CPU time
rusage time
.endc
.end
