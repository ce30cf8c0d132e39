*-------------------------------------------------------------------------------
* noise.sp  input-referred noise at each state's f0
*-------------------------------------------------------------------------------
* An estimate from .noise: ngspice's devices are silent in transient.
.include fixture.spice
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
* ibp as a voltage, 1 V/A
hbp   hbp   0    vmbp 1
* referred to the Norton source's current
isrc  vref  iin  dc 0 ac 1
vs1   s1    0    dc 0
vs0   s0    0    dc 0

*---- per state: f0 by AC, then .noise there -----------------------------------
.control
op
let vtop = v(vdd)
set vhi = $&vtop
foreach n 1 2 3 4
  .include state.ctl
  ac dec 200 300k 8meg
  meas ac fpk max_at vm(hbp)
  let fhi = fpk * 1.001
  noise v(hbp) isrc lin 2 $&fpk $&fhi
  * the spectra are in the first of the two plots that each .noise makes
  let kplot = 2 * $n - 1
  setplot noise$&kplot
  let in_pa_rthz = inoise_spectrum[0] * 1e12
  let on_pa_rthz = onoise_spectrum[0] * 1e12
  echo in_pa_rthz_n$n = $&in_pa_rthz
  print in_pa_rthz on_pa_rthz
end
* the run's CPU time
rusage time
.endc
.end
