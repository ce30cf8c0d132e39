* supply: mean vdd current at n=4 (nsel 11), from a transient, ibias's 10 uA
* included (it is sourced from vdd). No signal; 40 us, mean over the last 20.
.include fixture.spice
xdut vdd vss ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc vref iin dc 0
vs1 s1 0 dc {vdd}
vs0 s0 0 dc {vdd}
.control
save i(vsup)
tran 10n 40u
meas tran isup avg i(vsup) from=20u to=40u
let idd_ua = -isup * 1e6
print idd_ua
.endc
.end
