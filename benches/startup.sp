*-------------------------------------------------------------------------------
* startup.sp  10 us supply ramp: settling and well bias
*-------------------------------------------------------------------------------
* settle_us counts from the ramp's end until vmid and both outputs stay
* within 1% of their values at 200 us.
.include fixture.spice
* ibias and vref follow the ramp
.param vstart=0 tramp=10u
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc  vref  iin  dc 0
* selects follow the supply: n = 4
vs1   s1    0    dc {vdd} pwl(0 0 {tramp} {vdd})
vs0   s0    0    dc {vdd} pwl(0 0 {tramp} {vdd})

*---- n = 4, then n = 1 --------------------------------------------------------
.control
save i(vmbp) i(vmlp) v(xdut.xcore.vmid)
.include wells_save.ctl
foreach n 4 1
  * second run: selects held low
  if $n = 1
    alter @vs1[pwl] = [ 0 0 1 0 ]
    alter @vs0[pwl] = [ 0 0 1 0 ]
  end
  tran 10n 200u 0 10n uic
  * settling: within 1% of the final value
  let vm = v(xdut.xcore.vmid)
  let ib = i(vmbp)
  let il = i(vmlp)
  let last = length(vm) - 1
  let e1 = abs(vm - vm[last]) / abs(vm[last])
  let e2 = abs(ib - ib[last]) / abs(ib[last])
  let e3 = abs(il - il[last]) / abs(il[last])
  let bad = (e1 gt 0.01) + (e2 gt 0.01) + (e3 gt 0.01)
  let tbad = time * (bad gt 0)
  let settle_us = (vecmax(tbad) - 10u) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo settle_us_n$n = $&settle_us
  print settle_us
  * well bias through the ramp and the settling
  .include wells_fwd.ctl
end
.endc
.end
