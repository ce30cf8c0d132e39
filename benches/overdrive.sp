*-------------------------------------------------------------------------------
* overdrive.sp  recovery from a tone burst, n = 1 and 4
*-------------------------------------------------------------------------------
* make overdrive runs it at amp = 2, 4 and 10 uA peak, outside CI.
.include fixture.spice
xdut  vdd  vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
* ibp as a voltage, 1 V/A, for the f0 search
hbp   hbp  0    vmbp 1
.param amp=10u fb=1.1meg nb=10 s1v=0 s0v=0
.csparam amp={amp}
.csparam vtop={vdd}
.csparam tend={4u+nb/fb}

*---- stimulus -----------------------------------------------------------------
* AC source for the f0 search; static select levels
isrc  vref  iin  dc 0 ac 1
vs1   s1    0    dc {s1v}
vs0   s0    0    dc {s0v}
* nb whole cycles of fb from 4 us, cancelled after
iba   vref  iin  sin(0 {amp}  {fb} 4u)
ibb   vref  iin  sin(0 {-amp} {fb} {4u+nb/fb})

*---- per state: f0 by AC, then the burst --------------------------------------
.control
save v(hbp) i(vmbp) i(vmlp) v(xdut.xcore.vmid)
.include wells_save.ctl
foreach n 1 4
  if $n = 1
    alterparam s1v = 0
    alterparam s0v = 0
  else
    alterparam s1v = $&vtop
    alterparam s0v = $&vtop
  end
  reset
  ac dec 200 300k 8meg
  let fpk = 0
  meas ac fpk max_at vm(hbp)
  alterparam fb = $&fpk
  reset
  tran 4n 40u 0 4n
  * recovery: from the burst's end until vmid and both outputs are
  * within 1% of their quiescent values
  let vm = v(xdut.xcore.vmid)
  let ib = i(vmbp)
  let il = i(vmlp)
  let settle_from = tend
  let settle_to = 40u
  set settle_name = recover_n{$n}_us
  .include settle.ctl
  let wells_from = 0
  let wells_to = 40u
  set wells_name = od_well_fwd_n{$n}_mv
  .include wells_fwd.ctl
  let ibp_min_ua = vecmin(ib) * 1e6
  let ibp_max_ua = vecmax(ib) * 1e6
  echo ibp_min_n{$n}_ua = $&ibp_min_ua
  echo ibp_max_n{$n}_ua = $&ibp_max_ua
end
rusage time
.endc
.end
