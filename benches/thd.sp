*-------------------------------------------------------------------------------
* thd.sp  THD at each state's f0, 2 uA peak, n stepped
*-------------------------------------------------------------------------------
* One transient steps n through kit buffers, 20 us a state; an AC in the
* same deck puts each state's tone at its own f0.
.include fixture.spice
xdut  vdd  vss  ibias iin nsel1 nsel0 ibp ilp coaxtune
* ibp as a voltage, 1 V/A
hbp   hbp  0    vmbp 1
* fa_k and na_k are placeholders: the control section sets them per state
.param tstate=20u ton=3u amp=2u
.param fa1=1.1meg fa2=1.5meg fa3=1.9meg fa4=2.2meg
.param na1=17 na2=24 na3=30 na4=35

*---- stimulus -----------------------------------------------------------------
* AC stimulus for the f0 search; off in the transient
isrc  vref  iin  dc 0 ac 1

*---- select levels ------------------------------------------------------------
* dc part for the AC runs, in series with the transient sequence
* 1 ns edges into the buffers
vs1   s1   s1t  dc 0
vs0   s0   s0t  dc 0
vs1t  s1t  0    pwl(0 0 {2*tstate} 0 {2*tstate+1n} {vdd} 1 {vdd})
vs0t  s0t  0    pwl(0 0 {tstate} 0 {tstate+1n} {vdd} {2*tstate} {vdd} {2*tstate+1n} 0 {3*tstate} 0 {3*tstate+1n} {vdd} 1 {vdd})

*---- tones --------------------------------------------------------------------
* per state k: f0 from ton into the state
* Each tone ends after na_k whole cycles, cancelled by an equal tone of
* opposite sign.
i1a  vref  iin  sin(0 {amp} {fa1} {0*tstate+ton})
i1b  vref  iin  sin(0 {-amp} {fa1} {0*tstate+ton+na1/fa1})
i2a  vref  iin  sin(0 {amp} {fa2} {1*tstate+ton})
i2b  vref  iin  sin(0 {-amp} {fa2} {1*tstate+ton+na2/fa2})
i3a  vref  iin  sin(0 {amp} {fa3} {2*tstate+ton})
i3b  vref  iin  sin(0 {-amp} {fa3} {2*tstate+ton+na3/fa3})
i4a  vref  iin  sin(0 {amp} {fa4} {3*tstate+ton})
i4b  vref  iin  sin(0 {-amp} {fa4} {3*tstate+ton+na4/fa4})

*---- f0 per state by AC, then one transient -----------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(hbp) i(vmbp) i(vmlp)
.include wells_save.ctl
op
let vtop = v(vdd)
set vhi = $&vtop
* the times below restate tstate = 20u and ton = 3u of the .param line
* tone on for 16 us of whole cycles of f0; DFT over 8 us of whole cycles
* from 9 us into the state
echo "n f0 start cycles amp" > thd_windows.txt
foreach n 1 2 3 4
  .include state.ctl
  ac dec 200 300k 8meg
  meas ac fpk max_at vm(hbp)
  let nk = floor(16u * fpk)
  let mk = floor(8u * fpk)
  let sk = ($n - 1) * 20u + 9u
  alterparam fa$n = $&fpk
  alterparam na$n = $&nk
  echo "$n $&fpk $&sk $&mk 2e-6" >> thd_windows.txt
end
reset
tran 2n 80u 0 2n
let bp = i(vmbp)
let lp = i(vmlp)
wrdata thd_tran.txt bp lp
* well_fwd_mv over the run
.include wells_fwd.ctl
.endc
.end
