*-------------------------------------------------------------------------------
* brownout_trip.sp  brown-out just under the level detector's trip point
*-------------------------------------------------------------------------------
.include fixture.spice
* ibias and vref follow the ramp and the dip
* 0.65 V: a few millivolts under the trip point at ss_cold, where the hold
* asserts over microseconds instead of tens of nanoseconds
.param vstart=0 tramp=10u vdip=0.65 tdip=80u
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc  vref  iin  dc 0
* selects follow the supply: n = 4
vs1   s1    0    dc {vdd} pwl(0 0 {tramp} {vdd})
vs0   s0    0    dc {vdd} pwl(0 0 {tramp} {vdd})

*---- n = 4, settled by 80 us, then the dip -----------------------------------
* down from 80 us, 20 us at the dip level, back at 102 us, 60 us after
.control
save i(vmbp) i(vmlp)
.include wells_save.ctl
tran 10n 162u 0 10n uic
let wells_from = 80u
let wells_to = 162u
set wells_name = trip_well_fwd_mv
.include wells_fwd.ctl
rusage time
.endc
.end
