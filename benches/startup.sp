*-------------------------------------------------------------------------------
* startup.sp  10 us ramp, brown-out, power cycle: settling, wells
*-------------------------------------------------------------------------------
.include fixture.spice
* ibias and vref follow the ramp
.param vstart=0 tramp=10u
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc  vref  iin  dc 0
* selects follow the supply: n = 4
vs1   s1    0    dc {vdd} pwl(0 0 {tramp} {vdd})
vs0   s0    0    dc {vdd} pwl(0 0 {tramp} {vdd})

*---- n = 1, then n = 4 with a brown-out and a power cycle ---------------------
* Each settling window is longer than the 100 us rows, so a slow settling
* can fail them: 10 to 130 us after the ramp, 142 to 262 us after the
* brown-out (down from 120 us, back at 142 us), 284 to 404 us after the
* power cycle (down from 262 us, off from 263 us, back at 284 us).
* 10 ns steps: at 20 ns ngspice stopped in the hold's release at tt once
* outmirror gained its diode sinks (design notes, CI time).
.control
save i(vmbp) i(vmlp) v(xdut.xcore.vmid)
.include wells_save.ctl
* n = 1: selects held low
alter @vs1[pwl] = [ 0 0 1 0 ]
alter @vs0[pwl] = [ 0 0 1 0 ]
tran 10n 130u 0 10n uic
let vm = v(xdut.xcore.vmid)
let ib = i(vmbp)
let il = i(vmlp)
let settle_from = 10u
let settle_to = 130u
set settle_name = settle_us_n1
.include settle.ctl
set settle_name = settle_us
.include settle.ctl
let wells_from = 0
let wells_to = 130u
set wells_name = well_fwd_mv
.include wells_fwd.ctl
* n = 4, brown-out from 120 us, power cycle from 262 us
rusage time
alterparam tdip = 120u
alterparam tcyc = 262u
reset
tran 10n 404u 0 10n uic
let vm = v(xdut.xcore.vmid)
let ib = i(vmbp)
let il = i(vmlp)
let settle_from = 10u
let settle_to = 120u
set settle_name = settle_us_n4
.include settle.ctl
set settle_name = settle_us
.include settle.ctl
let wells_from = 0
let wells_to = 120u
set wells_name = well_fwd_mv
.include wells_fwd.ctl
* the brown-out and after
let settle_from = 142u
let settle_to = 262u
set settle_name = dip_settle_us
.include settle.ctl
let wells_from = 120u
let wells_to = 262u
set wells_name = dip_well_fwd_mv
.include wells_fwd.ctl
* the power cycle and after
let settle_from = 284u
let settle_to = 404u
set settle_name = cyc_settle_us
.include settle.ctl
let wells_from = 262u
let wells_to = 404u
set wells_name = cyc_well_fwd_mv
.include wells_fwd.ctl
rusage time
.endc
.end
