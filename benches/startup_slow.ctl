*-------------------------------------------------------------------------------
* startup_slow.ctl  hold release level and bias-alive level of a ramp
*-------------------------------------------------------------------------------
* Reads tramp and the vectors sup (rising supply), hold, iref_p, iref_n of
* the last transient; included by startup_slow.sp and its test.
*---- hold: first assertion and last release --------------------------------------
* high: above half the supply, once the supply passes 0.2 V
let hi    = (hold gt 0.5 * sup) * (sup gt 0.2)
let t_rel = vecmax(time * hi)
let t_on  = vecmin(time + (1 - hi))
let release_v = vecmax(sup * (time le t_rel))
* samples low between the first assertion and the last release: chatter
let dips  = (time gt t_on) * (time lt t_rel) * (1 - hi)
let hold_dips = mean(dips) * length(dips)
*---- bias alive --------------------------------------------------------------------
let last  = length(sup) - 1
* first time the pMOS reference carries 90% of its final share of the nMOS
* reference's current (a share: ibias itself follows the supply), once that
* is 10% of its final value; the release itself dips it for a moment
let share = iref_p[last] / iref_n[last]
let up    = (iref_p ge 0.9 * share * iref_n) * (iref_n ge 0.1 * iref_n[last])
let t_alv = vecmin(time + (1 - up))
let alive_v = vecmax(sup * (time le t_alv))
let release_margin_mv = (release_v - alive_v) * 1000
*---- print ---------------------------------------------------------------------------
* no figure where one cannot be taken: its rows then fail
if iref_p[last] le 0 or iref_n[last] le 0
  echo startup_slow: no reference current at the end, no release figures
else
  if hi[last] gt 0
    echo startup_slow: hold never released, no release figures
  else
    if t_alv gt time[last]
      echo startup_slow: bias never alive, no release figures
    else
      print release_v
      print alive_v
      print release_margin_mv
      print hold_dips
    end
  end
end
