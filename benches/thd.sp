*-------------------------------------------------------------------------------
* thd.sp  THD at each state's f0, 2 uA peak, n stepped
*-------------------------------------------------------------------------------
* One transient steps n through kit buffers; an AC in the same deck puts
* each state's tone at its own f0 (tones.spice, tones.ctl).
.include fixture.spice
xdut  vdd  vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
.param amp=2u amp3=0
.include tones.spice

*---- f0 per state by AC, then one transient -----------------------------------
* 4 ns steps: a tone through a linear network keeps its THD and gain
* against 2 ns (tests/test_tones.py), and this bench's figures move by
* under 0.2 dB (design notes, CI time)
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(hbp) i(vmbp) i(vmlp)
.include wells_save.ctl
op
let vtop = v(vdd)
set vhi = $&vtop
set bench = thd
.include tones.ctl
rusage time
reset
let tstop = 4 * tstate
tran 4n $&tstop 0 4n
let bp = i(vmbp)
let lp = i(vmlp)
wrdata thd_tran.txt bp lp
* well_fwd_mv over the run
let wells_from = 0
let wells_to = 4 * tstate
set wells_name = well_fwd_mv
.include wells_fwd.ctl
rusage time
.endc
.end
