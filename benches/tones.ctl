*-------------------------------------------------------------------------------
* tones.ctl  each state's f0, tone length and DFT window
*-------------------------------------------------------------------------------
* After an op with vhi set; writes $bench_windows.txt and sets fa_k and
* na_k for the transient that follows a reset.
* A failed meas keeps its old value, so fpk starts at 0 in each state and
* a state without a peak writes f0 = 0, which the post step refuses.
echo "n f0 start cycles amp" > {$bench}_windows.txt
foreach n 1 2 3 4
  .include state.ctl
  ac dec 200 300k 8meg
  let fpk = 0
  meas ac fpk max_at vm(hbp)
  * again about that grid point in 0.02% steps (the grid's are 1.2%)
  let flo = 0.988 * fpk
  let fhi = 1.012 * fpk
  ac lin 121 $&flo $&fhi
  let fpk = 0
  meas ac fpk max_at vm(hbp)
  let nk = floor(tlen * fpk)
  let mk = floor(dft_len * fpk)
  let sk = ($n - 1) * tstate + dft_at
  alterparam fa$n = $&fpk
  alterparam na$n = $&nk
  echo "$n $&fpk $&sk $&mk $&amp" >> {$bench}_windows.txt
end
