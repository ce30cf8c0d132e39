* ac: the whole filter in AC, all four states in one deck. Per state: the
* bandpass response ibp/isrc (isrc the Norton source's ideal current, 1 A AC),
* then the bandpass output from 10 mV AC on vdd with the source off. The post
* step (coaxtune.measure ac) finds f0 per state, the ratio, the sqrt(n) law
* and psr_pct = ripple output over the output of a 2 uA-peak input at f0.
.include fixture.spice
xdut vdd vss ibias iin nsel1 nsel0 ibp ilp coaxtune
isrc vref iin dc 0 ac 1
vs1 s1 0 dc 0
vs0 s0 0 dc 0

.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set vhi = $&vtop
foreach n 1 2 3 4
  .include state.ctl
  alter @isrc[acmag] = 1
  alter @vsup[acmag] = 0
  ac dec 200 200k 10meg
  let bp = mag(i(vmbp))
  wrdata ac_n{$n}.txt bp
  alter @isrc[acmag] = 0
  alter @vsup[acmag] = 0.01
  ac dec 200 200k 10meg
  let bp = mag(i(vmbp))
  wrdata psr_n{$n}.txt bp
end
.endc
.end
