*-------------------------------------------------------------------------------
* stab.sp  phase margin of each local loop, n = 1 and 4
*-------------------------------------------------------------------------------
* Tian's probe cuts each loop where coaxtune_core brings it out; the
* resonator is no OTA loop, and the gain and selectivity rows judge it.
.include fixture.spice
xdut  vdd   vss  ibias iin nsel1 nsel0 ibp ilp pbx n nbx vga vgbx coaxtune_core
isrc  vref  iin  dc 0
vs1   s1    0    dc 0
vs0   s0    0    dc 0

*---- probes -------------------------------------------------------------------
* vtp from the driver side (-) to the load side (+), itp into the driver
* all zero at DC, one on in each AC run
vtp_p    pbx   iin  dc  0  ac  0
itp_p    0     iin  dc  0  ac  0
vtp_n    nbx   n    dc  0  ac  0
itp_n    0     n    dc  0  ac  0
vtp_vgb  vgbx  vga  dc  0  ac  0
itp_vgb  0     vga  dc  0  ac  0

*---- per state and loop: voltage, then current injection ----------------------
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set vhi = $&vtop
echo "loop" > stab_loops.txt
foreach n 1 4
  .include state.ctl
  * p conveyor, n conveyor, bias replica
  foreach k 1 2 3
    if $k = 1
      set loop = p
      set drv = iin
      set ld = pbx
    end
    if $k = 2
      set loop = n
      set drv = n
      set ld = nbx
    end
    if $k = 3
      set loop = vgb
      set drv = vga
      set ld = vgbx
    end
    * voltage injection
    alter @vtp_{$loop}[acmag] = 1
    ac dec 40 100 10g
    let vd_re = real(v($drv))
    let vd_im = imag(v($drv))
    let vl_re = real(v($ld))
    let vl_im = imag(v($ld))
    wrdata stab_{$loop}_n{$n}_v.txt vd_re vd_im vl_re vl_im
    alter @vtp_{$loop}[acmag] = 0
    * current injection: forward from the driver side through vtp to the
    * load side; return from the driver into the junction, forward - 1
    alter @itp_{$loop}[acmag] = 1
    ac dec 40 100 10g
    let if_re = real(-i(vtp_{$loop}))
    let if_im = imag(-i(vtp_{$loop}))
    let ir_re = if_re - 1
    let ir_im = if_im
    wrdata stab_{$loop}_n{$n}_i.txt ir_re ir_im if_re if_im
    alter @itp_{$loop}[acmag] = 0
    echo "{$loop}_n{$n}" >> stab_loops.txt
  end
end
* the run's CPU time
rusage time
.endc
.end
