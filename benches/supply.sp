*-------------------------------------------------------------------------------
* supply.sp  mean supply current at n = 4
*-------------------------------------------------------------------------------
* ibias's 10 uA is sourced from vdd, so idd_ua counts it.
.include fixture.spice
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
* no signal; nsel 11
isrc  vref  iin  dc 0
vs1   s1    0    dc {vdd}
vs0   s0    0    dc {vdd}

*---- 40 us transient, mean over the last 20 us --------------------------------
.control
save i(vsup)
tran 100n 40u
meas tran isup avg i(vsup) from=20u to=40u
let idd_ua = -isup * 1e6
print idd_ua
* the run's CPU time
rusage time
.endc
.end
