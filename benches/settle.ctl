*-------------------------------------------------------------------------------
* settle.ctl  settling of vmid and both outputs after an event
*-------------------------------------------------------------------------------
* Echoes '$settle_name = us': from settle_from until vm, ib and il stay
* within 1% of their values at settle_to (s), in the last transient. No
* figure where the window or a vector cannot be read. The window must be
* longer than the row's limit, or a slow settling could not fail it.
* Every figure stands behind a flag set to 0 first: an expression that
* fails leaves the flag at 0, where an undefined one reads as false.
unlet ref1 ref2 ref3 bad tbad settled
let sok = 0
let sok = (settle_from ge 0) * (settle_to gt settle_from) * (settle_to le time[length(time) - 1] * (1 + 1e-9))
if sok gt 0
  *---- references at settle_to ------------------------------------------------
  let kref = mean(time le settle_to) * length(time) - 1
  let ref1 = vm[kref]
  let ref2 = ib[kref]
  let ref3 = il[kref]
  let rok = 0
  let rok = (abs(ref1) gt 0) * (abs(ref2) gt 0) * (abs(ref3) gt 0)
  if rok gt 0
    *---- last time outside 1% inside the window ------------------------------
    let inside = (time ge settle_from) * (time le settle_to)
    let bad = (abs(vm - ref1) gt 0.01 * abs(ref1)) + (abs(ib - ref2) gt 0.01 * abs(ref2))
    let bad = bad + (abs(il - ref3) gt 0.01 * abs(ref3))
    let tbad = time * (bad gt 0) * inside
    let settled = vecmax(tbad) - settle_from
    if settled lt 0
      let settled = 0
    end
    let settled = settled * 1e6
    echo $settle_name = $&settled
  else
    echo settle: a reference value is zero or could not be read, no figure
  end
else
  echo settle: the window is not inside the run or could not be read, no figure
end
