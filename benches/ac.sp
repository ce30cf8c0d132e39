*-------------------------------------------------------------------------------
* ac.sp  whole-filter AC and supply ripple, four states
*-------------------------------------------------------------------------------
.include fixture.spice
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
* Norton source's current, 1 A AC
isrc  vref  iin  dc 0 ac 1
vs1   s1    0    dc 0
vs0   s0    0    dc 0

*---- operating point -----------------------------------------------------------
* Each ac computes its own operating point from scratch. With the three
* blocks extracted, one state's failed at tt (gmin and source stepping, then
* the transient op) where the same circuit converged in another deck's
* element order; a starting guess near the solution removes the chance.
.nodeset v(ibias)=0.55 v(iin)={vdd/2} v(xdut.xcore.vmid)={vdd/2}
+ v(xdut.xcore.x)={vdd/2} v(xdut.n)={vdd/2} v(xdut.xcore.z)={vdd/2}
+ v(xdut.xcore.vbp)={vdd-0.59} v(xdut.xcore.vbpc)={vdd-0.69}
+ v(xdut.xcore.vbn)=0.39 v(xdut.xcore.vbnc)=0.55
+ v(xdut.xcore.zc)={vdd-0.47} v(xdut.xcore.xm)={vdd-0.67}

*---- per state: bandpass, then 10 mV on vdd -----------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set vhi = $&vtop
foreach n 1 2 3 4
  .include state.ctl
  * bandpass response
  alter @isrc[acmag] = 1
  alter @vsup[acmag] = 0
  ac dec 200 200k 10meg
  let bp = mag(i(vmbp))
  wrdata ac_n{$n}.txt bp
  * supply ripple, source off
  alter @isrc[acmag] = 0
  alter @vsup[acmag] = 0.01
  ac dec 200 200k 10meg
  let bp = mag(i(vmbp))
  wrdata psr_n{$n}.txt bp
end
* the run's CPU time
rusage time
.endc
.end
