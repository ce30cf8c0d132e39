*-------------------------------------------------------------------------------
* startup_slow.sp  200 us supply ramp: hold release level, settling, wells
*-------------------------------------------------------------------------------
.include fixture.spice
.param vstart=0 tramp=200u
xdut vdd vss ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc vref iin dc 0
* select pins follow the supply: n = 4
vs1   s1  0  dc {vdd}  pwl(0 0 {tramp} {vdd})
vs0   s0  0  dc {vdd}  pwl(0 0 {tramp} {vdd})
.control
save v(vdd) i(vmbp) i(vmlp) v(xdut.xcore.vmid)
save v(xdut.xcore.xbias.hold)
save v(xdut.xcore.xbias.vbpr) v(xdut.xcore.xbias.vbpcr)
save v(xdut.xcore.vbnc) v(xdut.xcore.xbias.vbn_r)
.include wells_save.ctl
*---- transient -----------------------------------------------------------------
* 10 ns steps at most: 50 ns stopped at the detector flip at ff_cold, and
* 20 ns at the release at ss_hot once OTA3 was simulated from its extraction
tran 10n 320u 0 10n uic
*---- figures -------------------------------------------------------------------
let tramp = 200u
let sup   = v(vdd)
let hold  = v(xdut.xcore.xbias.hold)
* the replica's pMOS reference and the nMOS reference, as drops on rppd
let iref_p = v(xdut.xcore.xbias.vbpr) - v(xdut.xcore.xbias.vbpcr)
let iref_n = v(xdut.xcore.vbnc) - v(xdut.xcore.xbias.vbn_r)
let vm    = v(xdut.xcore.vmid)
let ib    = i(vmbp)
let il    = i(vmlp)
.include startup_slow.ctl
* settling: a 120 us window, longer than the 100 us row
let settle_from = 200u
let settle_to = 320u
set settle_name = settle_us
.include settle.ctl
let wells_from = 0
let wells_to = 320u
set wells_name = well_fwd_mv
.include wells_fwd.ctl
* the run's CPU time
rusage time
.endc
.end
