*-------------------------------------------------------------------------------
* steps.sp  gain and selectivity while n steps from 1 to 4
*-------------------------------------------------------------------------------
* One transient steps n through kit buffers; an AC in the same deck puts
* each state's tones at its own f0 and 3 f0 (tones.spice, tones.ctl).
.include fixture.spice
xdut  vdd  vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
.param amp=1u amp3=1u
.include tones.spice

*---- f0 per state by AC, then one transient -----------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(hbp) i(vmbp)
op
let vtop = v(vdd)
set vhi = $&vtop
set bench = steps
.include tones.ctl
rusage time
reset
let tstop = 4 * tstate
tran 4n $&tstop 0 4n
let bp = i(vmbp)
wrdata steps_tran.txt bp
rusage time
.endc
.end
