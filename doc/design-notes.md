# Coaxtune design notes

Each design failure met while building the circuit: symptom, cause, fix. A
limit still missed after three recorded attempts stays in signoff/pending with
its attempts listed here. Figures name the run that made them; all are from
the schematic (ngspice, kit models) unless a note says otherwise.

## 1. bias

- **Wells forward-biased through the supply ramp with vgb held high.**
  Symptom: in the bias block's ramp bench, with 250 µm of bulk-driven load,
  the tails' sources reached 0.35 to 0.48 V over their wells at tt (row
  400 mV). Cause: with vbp and vgb both at vdd, each tail's off-leakage
  floats its source up until the source-well junction carries it. Fix: vgb is
  held at vss during hold, so the bulk-driven devices stay on and their
  sources rest on their drains; 88 to 116 mV through the ramp at every corner.
- **vmid lagged the ramp when it carried the clamps.** Symptom: vmid 0.23 V
  behind at the ramp's end. Cause: clamping x, n and z to vmid put 7 pF on its
  RC filter. Fix: the clamps go to vh, a switched copy of the divider (4 × 50
  kΩ, on only during hold), equal to vmid within 1 mV.
- **'Timestep too small' at the release of hold.** Symptom: the startup bench
  stopped at the release (about 33 µs) at ss_cold and ss_hot at n = 1. Cause:
  the hold Schmitt trigger's nodes had no capacitance besides the devices', so
  its regenerative flip had nothing to slew. Fix: estimated wire loads on the
  trigger's nodes (5 fF on hb0, 2 fF on the others), as every schematic net
  should carry until the block is drawn; the bench also gives the ibias
  source its own output (10 MΩ ∥ 1 pF). At ff_cold the run still stopped
  (32.3 µs, after the release, Newton going off in the divider's rppd models):
  the startup bench's transient now takes steps of at most 5 ns (was 20 ns).

- **An operating point that fell back to ngspice's transient op left the
  hold latched.** Symptom: in the first whole `signoff run`, stab at ss_cold
  failed (the replica loop's |T| was 0.027 at 100 Hz, phase 180°: no loop).
  Cause: Newton, gmin and source stepping all failed on the DC operating point
  of the stab deck, and the transient fallback stopped while the hold timer
  was still charged (tc 0.81 V, hold high, vgb at vss). Fix: `rshunt=1e12`
  in the simulator options of every bench (1 TΩ from each node to ground,
  1 pA at 1 V); the operating point then converges directly, with hold low.

## 2. cdu

- **First-stage gain of 3 to 5.** Cause: the lv nMOS output conductance is
  1.5 to 5 µS at 4 µA even at l = 2 µm, and the first stage's output sits only
  0.22 to 0.41 V above vss, too low for a vbnc cascode. Fix: low cascodes gated
  by vbn under every nMOS of the mirror and the output copies (gain about 20,
  and every copy sees its reference's drain voltage).
- **|Zin(n)| 5.9 kΩ at 9 MHz with the Miller cap on the gate node** (limit
  3 kΩ). Cause: the cap loaded the slow node. Fix: indirect compensation, a
  cap_cmim from the pin into the source of the mirror's output cascode.
- **13° of phase margin with l = 2 µm cascodes** (tried for tracking).
  Reverted to l = 0.5 µm.
- **On the real bias, tails 8% high and phase margin 6 to 8° lower.** Fix:
  PUC cascodes on the tails and larger compensation (0.12 → 0.16 pF on p,
  0.08 → 0.12 pF on n).

## 3. ota3 and outmirror

- **HD2 0.95% at 88 mV peak.** Cause: the body effect's curvature (gm falls
  as the source-well forward bias shrinks). Fix: a third leg, bulk on z and
  drain to vss, that takes about 1.8 µA of the tail (HD2 0.14%).
- **No headroom to take xp from a pair drain.** Cause: the common source sits
  only 0.1 V above vmid. Fix: xp is mirrored (copy of the z-side diode minus
  a copy of the vmid side through a 1:4 nMOS and 4:1 pMOS mirror).
- **Long cascodes added 0.5° of lag at hot corners.** Shortened to 0.5 µm.
- **An off unit's transmission gate at l = 0.13 µm leaked at ff 85 °C** and
  raised the distortion. l = 0.2 µm.
- **A full-scale lowpass output did not fit the 100 µA budget** (108 to
  120 µA). xm is quarter scale with no quiescent; outmirror adds a 2 µA sink
  and mirrors 1:4, so ilp = 8 µA − I_LP.
- **One operating point failed** (ff, 1.32 V, −20 °C, wcs) in the block deck
  before `method=gear reltol=1e-4`; the block decks and the sign-off
  configuration carry those options.

## 4. Top level

- **First whole-filter AC at tt (signoff sim ac, tt):** f0(1) 1.055 MHz and
  Q(1) 1.11 with C1 2.9 pF and C2 3.3 pF (OTA3's unit gm is 26.3 µS, not the
  design point's 27.5 µS). C1 3.0 pF and C2 2.93 pF in all give f0(1)
  1.102 MHz at tt.

## 5. Benches (ngspice's control language)

- `>` and `<` in a control expression are redirections: comparisons are
  written `gt` and `lt`. `$n.txt` reads a variable named `n.txt`: file names
  are written `ac_n{$n}.txt`. A `.meas` in the netlist is not a vector that
  the control section can use: measures stand in the control section. Each
  `.noise` makes two plots, the spectra in the first.

## 6. Second stage: corners, mismatch and the drawn OTA3

Figures below are from `signoff sim` runs of single benches made while
designing (schematic unless a note says extracted). The sign-off figures are
in the README.

### 6.1 n conveyor and THD (R10, R11)

- **Attempt 1, the first circuit.** THD −41.3 dB at ff_hot and −36.6 dB in
  mismatch sample 7 (ff_hot, n = 4). Cause: v(n) carried a second harmonic
  at −14 dB from the class-A output swinging 4 ± 2 µA on ng, and an 11.5 mV
  threshold mismatch between the output copies xno0 and xno1 made up to 2% of
  second harmonic in the z and zc copies, which sat at the edge of triode
  under their vbn cascodes. OTA3's own offset moved THD by less than 1 dB.
- **Attempt 2, longer output devices without the vbn cascode.** Nominal
  −45.3 dB, sample 7 still −36.6 dB. Larger gates (4u by 2u, 2u by 2u) were
  worse, since the extra capacitance on ng doubled v(n).
- **Attempt 3, wider vbnc cascodes (8u).** Sample 7 −43.2 dB. Making the p
  conveyor's output long as well cost phase margin (48.8° at ff_hot) and was
  reverted.
- **Attempt 4, 15 kΩ source degeneration with 2u copies.** Every sample of
  the 10-sample ff_hot run met (worst −43.76 dB, sample 6, n = 4), but ng
  rose to 0.50 V at ss_cold and THD fell to −32.7 dB there (−37.8 dB at
  ss_hot).
- **Attempt 5, the output stage kept since.** 10 kΩ of rppd in each output copy's
  source, w = 3u, 0.15 pF compensation. THD −45.4 dB or better at the five
  corners and phase margin 55.8° or more. Its own 10-sample ff_hot run was not
  made outside CI; row thd_mc judges it in the sign-off run.
- **outmirror.** Four slices at zc raised ibp's second harmonic from about 4
  to 13 nA at ff_hot, n = 4 (zc's capacitance times the diode's nonlinear
  Vsg). The zc diode and its copy are one slice each.
- **Still unexplained.** About 10 nA of second harmonic from threshold
  mismatch between the output copies stays with degeneration. It is the
  largest remaining term under mismatch. The lowpass output (no row) reads
  as poor as −35.9 dB under mismatch at ff_hot.
- **thd_mc missed once the decoder came from the flow.** The clean-clone CI
  run of 24 December 2026 (commit f0325f3) gave −39.25 dB in sample 10 at
  ff_hot, n = 4 (limit −40 dB; nominal −46.1 dB). The design had not changed,
  but the routed band_select adds devices, and the same fixed seeds then
  gave other mismatch values (sample 4 went from −40.2 to −44.0 dB): the
  0.2 dB of margin did not survive a new draw. The miss is the second harmonic (−40.1 dB at n = 4,
  −42.8 dB at n = 1). Reruns of that sample with the kit's mismatch switched
  off (mm_ok = 0) in one group of devices at a time gave, at n = 1, HD2 of
  −51.5 dB without the cdu's mismatch, −47.7 dB without the bias's, and
  −53.3 dB without the bias's current references alone (xmn0, xmn1, xmp0 and
  their cascodes). The n conveyor's output copies alone gave −53.2 dB.
- **Attempt 6, the references at l = 4u.** xmn1 and xmn2 at w = 2u, l = 4u
  (four times NU's area). thd_mc met at −42.2 dB and thd at −50.5 dB
  (`signoff sim ... thd --corner ff_hot`, OTA3 extracted). But the longer
  devices carry more current than NU: supply 206.7 µA at tt (was 183.8) and
  f0(1) 1.430 MHz at ff_cold. The gain came from the current, as attempt 7
  showed. Reverted.
- **Attempt 7, four unit devices in each reference chain.** xmn1, xmn2,
  their cascodes and xmp0, xmp2 as four NU or PU units at 8 µA, with the
  resistors at a quarter. Mismatch of the references halves, the currents
  stay. thd −43.1 dB and thd_mc −40.01 dB (sample 5) at ff_hot, worse than
  the committed design. Reverted.
- **Attempt 8, 25% more current in every pMOS tail.** xmn1 and xmn2 at
  w = 1.25u. thd −50.0 dB and thd_mc −42.3 dB (sample 5) at ff_hot, and ac,
  stab and supply met their rows at the five corners. But f0(1) rises to
  1.166 MHz at tt and 1.441 MHz at ff_cold (row 1.5 MHz), and the supply to
  218 µA at tt. steps, startup, noise, the model and the comments' headroom
  figures were not rerun, so it is not committed. THD at ff_hot follows the
  tails' current more than their matching. The next step is this current
  with C1 and C2 retuned for f0(1) = 1.10 MHz at tt.
- **Attempt 9, the committed design.** Attempt 8's current, with rbp and rbr
  at 40 kΩ so that vbpc stays 0.1 V under vbp, and C1 and C2 retuned for
  f0(1) = 1.10 MHz and Q(1) = 1.2 at tt (C1's MIM 43.06 µm square, C2's
  46.05 µm square). Figures from `signoff sim` runs of one bench at one
  corner, OTA3 extracted: thd −49.4 dB and thd_mc −41.3 dB (sample 5) at
  ff_hot, thd −45.1 dB at ss_cold, f0(1) 1.101 MHz at tt, 0.885 MHz at
  ss_hot and 1.361 MHz at ff_cold, phase margin 53.8° at ff_hot, supply
  221.5 µA at tt. With rbp left at 50 kΩ (0.125 V) thd_mc read −42.15 dB,
  but the OTA3 tails' cascodes left saturation at ss_hot (−1.8 mV in
  `make headroom`), so the drop stays at 0.1 V. The ripple output rises
  with the gm (psr 1.90% at tt, n = 4, against 1.66%), and ng in the n
  conveyor rises to 0.47 V at ss_cold, which costs 4 dB of THD there.
  The clean-clone CI run of commit cf35245 met thd_mc at −41.31 dB
  (sample 5) and thd at −45.1 dB at worst (ss_cold), and thd_mc left
  signoff/pending.

### 6.2 Power-on hold (R12, R21)

- **The timer fails a slow ramp.** With a 200 µs ramp at tt, the old timer
  released the hold at 0.296 V against a bias-alive level of 0.688 V, a margin
  of −392 mV (startup_slow bench run by hand on the old bias). The hold is now
  released by a level detector (a copy of the pMOS reference with a 0.3 V
  drop, compared with a threshold from ibias) followed by a delay of about
  30 µs.
- **Hold dropped at 0.34 V in the slow ramp.** vbn_r came up before the reset
  could hold the delay node. Fix: the delay's sink is switched by the
  detector's output.
- **The whole filter's operating point failed and fell back to a transient
  op with the hold high.** Gmin stepping starts with no current anywhere,
  which read as not ready. Fix: the comparator reads ready with no current,
  and the hysteresis acts through hold.
- **'Timestep too small' at the flip and at the release.** Fixes: the fast
  feedback loop was removed, the release edges were slowed, and 100 kΩ sits
  before the vbn switch. The slow bench takes 20 ns steps at most (50 ns
  stopped at ff_cold, 100 ns at ss_cold).

**Brown-out (R40).** The review dipped the supply to 0.55 V for 20 µs (1 µs
edges) at ss_cold. Once the hold asserted, 5.1 µs into the dip, z and n fell
to 0.017 V and stayed near 0.065 V through the hold after the return. The
n conveyor's xna stood 527 mV over its well, every OTA3 unit's xmz and xms
457 mV (row 400 mV). At tt the same dip never tripped the detector, and the
wells reached 313 mV. The figures below are from the start-up bench's n = 4
run, which now carries the same dip after the ramp has settled (OTA3
extracted, the other blocks schematic, `signoff sim signoff/coaxtune.toml
startup` on commit ac20564 unless a figure names another run).

- **Cause, found by probing the dip.** The clamps' divider was not the cause,
  though it could not help. In hold, vgb at vss joins the conveyors'
  stage-one nodes ng and pg to the tails' nodes near vdd, and vbn at vss cuts
  the mirror that held them down, so ng rose to 0.53 V. The n conveyor's
  output copies, whose vbnc cascodes stay on, then sank from n and z, and
  from X through the clamps. At 0.55 V the 200 kΩ vh divider and its
  mid-rail gates, with 0.275 V of drive, could not fight that, and vh itself
  fell to 0.02 V. After the return the copies sank about 5 µA each and held
  z and n near 0.065 V. A power-up never shows it, since ng and pg start at
  0 V. A second cause made the hold late: the 1 µs fall steps tc 0.38 V
  below vss through the delay's capacitor, and xtr, which charges tc back to
  vdd, was too weak at 0.55 V.
- **Fix.** cdu pulls ng and pg to vss in hold. It reads hold from vbn at vss
  while vbnc stays up, through a small pMOS from vbnc gated by vbn against a
  weak NU copy, so no pin is added. hold is now not (hb0 and ok), high as
  soon as the detector's ok falls. The comparator's hysteresis is switched
  by tc, so that no fast loop runs through hold. xtr is w = 4u and xpdn
  w = 2u. The wells over the dip and after read 313, 295, 140, 347 and
  216 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the settling after
  the return 15.1, 31.7, 32.8, 12.5 and 12.7 µs. Rows wells_brownout and
  brownout hold them. The clean-clone CI run of d065bec, after the output
  mirror's changes, reads 313, 296, 144, 347 and 216 mV and 15.1, 31.7,
  32.8, 12.6 and 12.7 µs. Every start-up row is still met, and the supply
  current at tt is 221.54 µA before and after.
- **Attempt 1, a ratioed inverter on vbn for the pull-downs' gate.** A weak
  pMOS pull-up (w = 0.5u, l = 20u) against an NU copy: 522 mV at ss_cold.
  At 0.55 V the pull-up had no more drive than it must lose in operation at
  ss_cold, so the gate rose 0.4 µs after hold, and in that time the copies
  pulled X, n and z to 0.02 V.
- **Attempt 2, the vbnc-to-vbn sense at w = 0.5u, l = 2u, with xpdn at
  w = 1u.** 478 mV. The gate rose only once vbn was below 0.05 V, 0.25 µs
  late. A pMOS of w = 1u, l = 0.5u against an NU copy of w = 0.5u, l = 4u,
  with xpdn at w = 2u, gave 394 mV.
- **Attempt 3, the hold still asserted through tc.** z had drooped to
  0.22 V before hold rose, from the dip's step on tc and the weak xtr. The
  (hb0, ok) gate and xtr at w = 4u gave 295 mV.
- **A fast hysteresis switch stopped the slow ramp.** Switched by a fast
  inverter of hb0, the comparator's hysteresis turned off in nanoseconds at
  the release, and startup_slow stopped with 'timestep too small' at
  ss_cold (node ibias). It is driven by tc instead. The new node ho between
  the hold gate's nMOS carries a 2 fF wire load: without it the start-up
  bench stopped at the trigger's flip at ss_hot, n = 1 (38.98 µs).
- **Open: dips that do not trip.** At tt and at ff a 0.55 V dip does not
  trip the detector, because ibias falls with the supply and the canary
  still carries 0.52 to 0.76 of its share. vgb cannot follow the dip, the
  tails starve, and z undershoots as the n conveyor's loop comes back. The
  wells stay inside the row (347 mV at ff_cold, the largest), but over the
  300 mV aimed at. A trip at about 0.70 of the canary's share would catch
  ff_cold, but it would leave only about 10% of hysteresis below the 0.80
  to 0.86 release level, and it was not taken. Dips to 0.7 and 0.85 V, run
  by hand at tt and ss_cold in a copy of the slow-ramp bench, gave 115 to
  155 mV and no trip. A dip that stops just at the trip level was not run.

### 6.3 Headroom (R13)

`make headroom` prints vds − vdsat of every current source and cascode at
n = 4 and the five corners. The table lists the negatives left on the
design of attempt 9 (section 6.1), in mV, as tt, ss_cold, ss_hot, ff_cold
and ff_hot where all five are given.

| devices | worst figures | state |
|---|---|---|
| PU sources (bias, cdu tails and sources, ota3 tails) | −42, −23, −49, −38, −61 | kept: each copy's PUC puts its PU within 4 mV of the reference's vds, so the copies match, and PUC keeps the output resistance |
| NU sources (bias, outmirror) | −10, −2, −31, +1, −28 | kept for the same reason |
| bias reference cascodes xmnc0, xmnc1, xmnc2 | −12 at ff_hot (xmnc0), −5 at ss_hot (xmnc1, xmnc2) | open |
| cdu p conveyor low cascodes xpoc | −39, −10, −58, −24, −70 | open: raising vbnc pushes xmnc0 and OTA3's xdzc and xdmc further in; a separate gate line is the proposed fix |
| cdu p conveyor mirror cascode xpmbc | −24 at ff_hot | open |
| OTA3 xdzc, xdmc | −7 at ff_hot | open, as above |
| OTA3 xn1, xn2, xpm, xp2 | −9, −3, −1 and −3 at ss_hot or ff_hot | open |
| cdu p conveyor mirror xpma, xpmb and output xpo | −40 to −50 at every corner | open |
| cdu n conveyor mirror low cascode xnmac | −76 at ff_hot, +4 at ss_hot | open: stage-1 gain drops there |
| cdu n conveyor mirror xnma, xnmb | −9 to −14 at every corner | open |
| outmirror xm diode cascode xp3c | −6 at ff_hot | open: in the diode branch, where it moves the 1:4 ratio a little |
| hold detector canary | to −139 at ss_hot | by design: it needs more supply than any bias branch |

The vbn low cascodes under the n conveyor's output copies are gone (attempt 2
above); the ones under its mirror stay. The figures are from `make headroom`
on the design of attempt 9 (schematic OTA3 in that deck). The comparator's
series stacks and the delay's sink run in triode by design and are not
listed.

### 6.4 OTA3 drawn

- **Supply ripple into xp.** The first extraction passed 7.2 and 48 nA to xp
  per 10 mV on vdd (n = 1 and 4) against 2.5 and 8.7 nA on the schematic.
  Cause: the long pm wire, copied four times into xp, and coupling into xp.
  Fix: the pMOS mirror kept at the array's centre, and only vss and vdd
  tracks beside xp and pm (5.1 and 23.9 nA).
- **Phase lag at xp into X.** −1.51° at 1.1 MHz, tt, n = 1 against +0.05° on
  the schematic, from coupling between dense Metal3 tracks (50 to 200 fF on
  dz, dm, pm and dz1). A 0.7 µm track pitch brings it to −1.12° at a 36%
  larger area. Open: a larger phase-lead capacitor or shorter dz and dm
  trunks.
- **LU.a after the wider pitch.** The middle of the long centre rows lost its
  well tie. Fix: ties at both ends and in the middle.
- **Single slices (R24).** No slice is cut: devices of one slice (xn2, xn3,
  xpm, xp2 and their cascodes, and each tail's seventh slice) stay whole at
  the centre.
- **'Timestep too small' in the slow ramp at ss_hot, once OTA3 was
  extracted.** The sign-off run stopped at 203 µs, at the hold's release,
  on node ibias, with 20 ns steps. More Newton iterations (itl4 = 100) did not
  help. With 10 ns steps a single run at ss_hot met all four slow-ramp rows
  (release margin 307 mV, wells 98 mV, settling 6.0 µs). The bench now takes
  10 ns steps at most, and the clean-clone CI run met its four rows at all
  five corners.

- **The 10 µs startup bench took 10 minutes a corner.** Its steps were held
  to 5 ns since the old timer's release stopped at ff_cold. With the level
  detector, 10 ns steps give the same figures within 0.3 mV and 0.01 µs at
  the five corners (wells 280.7 mV at ss_cold, settling 31.8 µs at ss_hot,
  `signoff sim ... startup`, OTA3 extracted) in 4 minutes a corner. The bench
  now takes 10 ns steps.

### 6.5 Sign-off figures of this stage

The README's results table is from the clean-clone CI run of commit
cf35245, with OTA3 extracted. THD meets its row with 4.9 dB of margin at the
worst corner (−45.1 dB, ss_cold), and the mismatch row with 1.3 dB
(−41.3 dB, ff_hot sample 5), short of the 3 dB aim. The first run of this
stage, before attempt 9 of section 6.1, gave 6.1 dB (−46.1 dB, ff_hot) and
0.2 dB (−40.2 dB, ff_hot sample 4).

### 6.6 Crossings

`make crossings` ran on the design of attempt 9 (section 6.1), with OTA3
extracted and the other cells as schematics (8.5 min on 8 cores). It ran each
block's shortest bench and the whole filter's ac, thd and stab at six
crossings of the specification's ranges. The table below is the collector's
output (crossings/collect.py), each figure the worst that its run printed.
Every locked row is met at every crossing. The supply-ripple stretch is
missed as at the corners (2.35% at ss, 1.08 V, −20 °C with bcs passives).
An earlier run on the design before attempt 9 also met every locked row.

| bench | figure | worst | held to | ff 1.32 V −20 °C wcs | ff 1.08 V 85 °C bcs | ff 1.08 V 85 °C typ | ff 1.32 V 85 °C wcs | ss 1.08 V −20 °C bcs | ss 1.32 V 85 °C wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_op | vmid_v | max | | 0.66 | 0.54 | 0.54 | 0.66 | 0.54 | 0.66 |
| bias_op | idd_ua | max | | 28.21 | 27.99 | 27.72 | 28.16 | 27.95 | 28.14 |
| cdu_zin | zin_p_max_ohm | max | budget R5 1000 | 496.4 | 784.6 | 774.9 | 698.2 | 777 | 659.8 |
| cdu_zin | zin_n_max_ohm | max | budget R5 3000 | 2292 | 3294 miss | 3500 miss | 3602 miss | 2692 | 3366 miss |
| ota3_gm | gm_n1 | min | | 34.14 | 29.11 | 28.96 | 30.19 | 30.55 | 29.2 |
| ota3_gm | ratio_gm4 | min | budget 0.95 to 1.05 | 1 | 1.003 | 1.003 | 1.003 | 0.9999 | 0.9995 |
| ac | f0_n1_mhz | min | row f0_n1 0.8 to 1.5 | 1.016 | 1.233 | 1.058 | 0.9469 | 1.261 | 0.9303 |
| ac | f0_n1_mhz | max | row f0_n1 0.8 to 1.5 | 1.016 | 1.233 | 1.058 | 0.9469 | 1.261 | 0.9303 |
| ac | f0_ratio | min | row ratio 1.7 to 2.2 | 1.99 | 1.997 | 1.996 | 1.994 | 1.987 | 1.986 |
| ac | law | min | row law 0.85 to 1.1 | 0.995 | 0.9986 | 0.998 | 0.9972 | 0.9936 | 0.993 |
| ac | law | max | row law 0.85 to 1.1 | 0.998 | 1 | 0.9996 | 0.9988 | 0.9974 | 0.9968 |
| ac | psr_pct | max | row psr 5.0 | 1.649 | 2.139 | 1.908 | 1.561 | 2.347 | 1.662 |
| thd | thd_db | max | row thd −40.0 | −57.98 | −53.69 | −54.64 | −51.09 | −50.75 | −53.9 |
| thd | well_fwd_mv | max | row wells 400.0 | 179.5 | 155.4 | 159.6 | 179.9 | 161.9 | 184.9 |
| stab | pm_deg | min | row pm 50.0 | 59.29 | 55.18 | 57.01 | 57.35 | 61.17 | 58.79 |

The n conveyor's input impedance misses its budget (5% of R1, 3 kΩ, up to
3·f0max) at the four hot crossings, by up to 3.6 kΩ at 9 MHz. The same block
run (`signoff sim crossings/crossings.toml cdu_zin`) gives 2.6 kΩ at tt,
2.0 kΩ at ff_cold, 3.2 kΩ at ff_hot, 3.2 kΩ at ss_cold and 3.5 kΩ at
ss_hot, so the miss comes from the THD repair (the degenerated output copies
and the smaller compensation), not from the crossings. Before attempt 9 it
reached 4.9 kΩ. It is not mended. The selectivity rows at 3·f0 hold at every
corner.

The first run failed in ota3_gm at every crossing. The block deck probed the
drain current of a device inside OTA3 (@n.xo.xu1.xmz...), which the extracted
netlist renames. The probe and its figure gm_per_id are gone, so the block
run now serves the extracted OTA3 too, and the run above is the second.

### 6.7 Supply-ripple stretch (R2)

The stretch row asks for at most 1% of the input's output from 10 mV of
ripple on vdd at f0. The 5% row has been met at every corner since the first
circuit. Probe decks that drove the ripple into one path at a time (tt,
n = 4, the design before attempt 9 of section 6.1, OTA3 extracted) split the
bench's 1.66% into these parts. They add up to 1.45%, because the probes
take the lines' loads off the bias.

| path | share at n = 4 |
|---|---|
| OTA3's own supply path into xp | 1.33% |
| the vbp line | 0.17% |
| vmid | 0.11% |
| outmirror | 0.05% |
| the conveyors | 0.03% |

Nearly all of OTA3's share comes through its pMOS mirror (pm to xpo), not
its tails (0.04%). Its capacitive part is pm's wire capacitance to quiet
nets, about 26 fF over the four units, which lets pm lag vdd. The 4:1 copy
then puts about 4·s·C·v into xp. Its resistive part, about 0.4% at n = 4,
does not change with frequency. Most of it is the limited output resistance
of the xn2 sink into pm, since pm follows vdd.

- **Attempt 1, OTA3's mirror at the array's centre (section 6.4).** The
  first extraction passed 48 nA into xp per 10 mV at n = 4. With the mirror
  at the centre and only vss and vdd tracks beside xp and pm it passed
  23.9 nA, and psr read 1.87% at worst (ff_cold, n = 4).
- **Attempt 2, a cancelling capacitor, not kept.** 52 fF of cap_cmim from
  each unit's po1 to vss (xcp). po1 follows vdd, so xcp draws the pm term
  back out of xpoc. Swept on the extraction at ff_cold, n = 4, before
  attempt 9: 45 fF gave 1.043%, 55 fF 1.030% and 65 fF 1.104%. It was drawn
  in the centre column's top row, and signoff/ota3.toml passed. psr at n = 4
  fell from 1.87 to 1.03% at ff_cold and from 1.66 to 1.05% at tt. On the
  design of attempt 9, whose gm is higher, it read 1.285% at ff_cold and
  1.358% at tt. But a clean-clone CI run with xcp in (commit 825fe20, which
  did not land and is not in the history) failed row
  thd at ss_hot, n = 1: −37.3 dB. Without xcp the same bench gives −45.95 dB
  (`signoff sim ... thd --corner ss_hot`). Harmonic probes of the two runs
  at n = 1 put the difference in OTA3's output: the second harmonic of
  v(z) rose from −56.8 to −45.7 dB and that of v(X) from −46.8 to
  −40.6 dB with xcp. The mechanism was not found. xcp
  was taken out of the schematic and the layout.
- **Attempt 3, larger vbp and vbpc capacitors, not kept.** xcbp and xcbpc at
  28 µm squares (1.2 pF each) on top of attempt 2 gave 0.880% at ff_cold and
  0.913% at tt before attempt 9. But the slower vbp line at the hold's
  release let a bulk-driven source rise over its well: 394.1 mV at ff_cold
  in the startup bench (row 400 mV), against 156.4 mV without. A design at
  6 mV from a binding row was not taken.
- **Attempt 4, a stiffer xn2 sink and xcp retuned, not kept.** On the design
  of attempt 9 with xcp (before it was taken out), probe runs of the ac deck with sizes edited in a
  copy of its netlist (OTA3's wiring as extracted, not redrawn, so these are
  estimates) gave at n = 4 and ff_cold the following. xcp swept from 37 to
  69 fF keeps its best near 52 to 58 fF (1.285% at 52 fF, 1.312% at 63 fF,
  1.361% at 37 fF). xn2c at w = 4u, l = 2u with xcp at 58 fF gave 1.198% at
  ff_cold and 1.214% at tt, but moved f0(1) at tt from 1.101 to 1.116 MHz,
  since xn2's drain no longer matches xdm's. With xcbpc and xcbp also at
  28 µm squares the best was 1.034% at tt, still over the row, and that
  route's start-up wells were not rerun.
- **Why the row is out of reach in this topology.** With the ripple on one
  block's supply at a time (ff_cold, n = 4, closed loop), the paths give
  9.6% (bias), 13.8% (cdu), 5.4% (OTA3) and 0.2% (outmirror), which cancel
  to the bench's 1.28%. What remains is in phase with the signal (−177°),
  so no capacitive trim removes it. Meeting 1% means balancing the blocks'
  supply paths against each other, or a regulated supply for the bias
  lines, not a change to one device. vbnc and vbn also carry 0.15 and
  0.10 mV per 10 mV of ripple, a path not yet explored. The row stands in
  signoff/pending with these attempts.

## 7. Band-select logic and flow

`rtl/band_select.sv` is the thermometer decoder; `tb/band_select_tb.sv`
checks it against a reference model written as n > k, at each code after the
select pins leave x and over every ordered pair of codes (40 checks).
`flow/run.sh` runs the kit's stock OpenROAD-flow-scripts ($FLOW_HOME,
ihp-sg13g2) on it under build/flow, times the routed result with OpenSTA, and
`flow/netlist.py` types cells/band_select.spice from the routed 6_final.v.
`make flow` writes build/flow/band_select.spice, which signoff's `rebuilt`
check holds equal to the committed netlist.

Figures (`signoff sim signoff/coaxtune.toml logic` and `... flow`,
`--corner tt --samples 0`, and `make flow`; the clean-clone CI run of
commit cf35245 gave the same slacks):

| item | figure |
|---|---|
| logic bench | failures 0, unknowns 0 |
| logic fault (en1 by exclusive or) | failures 10 (patched copy, `signoff sim ... logic`: row logic_bench missed) |
| RTL with en[3] undriven (pytest) | unknowns 40, failures 40 |
| routed cells | 13: 2 input buffers, 5 gates, 6 output buffers (buf_1) |
| die, core | 140 × 140 µm, 100 × 100 µm (the power ring wants 100 µm), density 0.30 |
| routing DRC, antennas | 0 and 0 net, 0 pin: violations 0 |
| setup slack, 5% derate | 3.363 ns slow (1.08 V 125 °C), 3.736 ns fast (1.32 V −40 °C) |
| hold slack, 5% derate | 0.526 ns slow, 0.276 ns fast |
| en_k against en_kb arrival, STA | ≤ 67 ps slow, ≤ 30 ps fast |
| en_k and en_kb on one side of mid-rail, ngspice tt | at most 11, 71, 16 ps (k = 1, 2, 3) over the 12 ordered pairs, `benches/blocks/band_select_tr.sp` |
| supply current at rest, ngspice tt 27 °C | 1.1 to 8.2 nA over the four codes (leakage, load gates included) |
| run time | 47 to 49 s wall for the whole script (flow and both STA runs), 2 cores |
| whole filter with the routed netlist, `ac` at tt | f0_n1 1.0787 MHz, f0_ratio 1.987, law 0.993 to 0.997 |

The constraint is a virtual clock of 10 ns standing for the demodulator's
register clock: inputs arrive 4.0 ns late and 0.1 ns early, from a buf_1;
outputs must settle 2.0 ns before the next edge and hold from it, into 20 fF.
The slow and fast corners are the platform's Liberty at 1.08 V 125 °C and
1.32 V −40 °C (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.05 ns), each timed
alone on the routed netlist and its SPEF. The stock flow writes no fill into
6_final.v; netlist.py would drop fill and tap cells and keep antenna diodes
and decaps, whose devices load the net or the supply. None were placed: no
antenna repair was needed and FILL_CELLS carries no decap. The ngspice deck
was run at tt only; the slow and fast skews are OpenSTA's.

Failures met:

- Symptom: OpenSTA stopped with "only one of -early and -late can be
  specified". Cause: this OpenSTA takes one of them per set_timing_derate.
  Fix: two commands, -early 0.95 and -late 1.05.
- Symptom: the bench counted 40 unknowns on the correct RTL, whose outputs
  printed as known. Cause: Icarus 13's $isunknown returns 1 for any
  concatenation. Fix: the reduction XOR of the outputs compared with 1'bx.
- R25 shown: with the clock and pin delays removed from the routed SDC,
  OpenSTA prints INF slack at every output and report.py exits 1.

## 8. Model

`coaxtune/model.py` is eq. (3) to (5) solved as three node equations (X, n,
z) at each frequency, with every term taken from a block run at the corner
(OTA3 extracted): OTA3's gm per state (magnitude and phase at the state's
test frequency, carried as a steady delay), its output admittance at xp and
input admittance at z, and its supply-to-xp current (`ota3_gm`); both
conveyors' complex input impedances, current gains and own admittances at X
and z (`cdu_zin`); vmid per volt on vdd (`bias_op`); R1 as a pi, C1 and C2
from the kit's devices with the top level's geometry at the corner's models
and temperature (a small deck the model writes, read from
`cells/coaxtune.spice`), and the top level's wire loads from the same file.
The bench (`python3 -m coaxtune.model bench`) runs those decks and the whole
filter's AC (benches/ac.sp) on the netlist that signoff hands it, and prints
f0_err_pct for each state.

The figures of sections 8.1 to 8.5 are from runs on the design before
attempt 9 of section 6.1. The datasheet (section 7) gives the model's
agreement on the released circuit from the clean-clone CI run of commit
cf35245 (−0.21 to +0.23% over the five corners) and the Monte Carlo of
`make mc` on it (f0(1) 1.102 ± 0.044 MHz, ratio 1.985 ± 0.022).

### 8.1 Agreement

`signoff sim signoff/coaxtune.toml model --samples 0 -j 2`, one run per
corner pair, OTA3 extracted, the other blocks schematic. f0_err_pct, model
against transistors, n = 1 to 4, and the bench's time at each corner (one
ngspice run at a time, four decks and the whole filter's AC):

| corner | n = 1 | n = 2 | n = 3 | n = 4 | model f0(1) | transistors' f0(1) | eq. (5) alone | run time |
|---|---|---|---|---|---|---|---|---|
| tt | −0.040 | −0.095 | −0.129 | −0.146 | 1.0783 MHz | 1.0787 MHz | 1.1956 MHz | 64 s |
| ss_cold | +0.075 | +0.001 | −0.047 | −0.070 | 0.9400 | 0.9393 | 1.0449 | 74 s |
| ss_hot | +0.094 | +0.009 | −0.031 | −0.047 | 0.8770 | 0.8762 | 0.9698 | 60 s |
| ff_cold | −0.096 | −0.163 | −0.205 | −0.230 | 1.3339 | 1.3352 | 1.4880 | 56 s |
| ff_hot | +0.202 | −0.044 | −0.163 | −0.216 | 1.2433 | 1.2407 | 1.3852 | 61 s |

"eq. (5) alone" takes the measured gm with the cmim C1 and C2 and R1 only:
it reads 10.8 to 11.6% high, as the review's R8 foresaw (about 7% on the
plan's numbers). What the model adds, at tt, as the change in the model's f0
when the term is taken out again (n = 1; n = 4 within 0.4 points):

| term | f0 |
|---|---|
| OTA3's input admittance at z (337 fF extracted: wells and the phase-lead capacitors) | −5.4% |
| z's estimated wells and wire (100 fF) | −1.6% |
| OTA3's output admittance at X (73 fF extracted) | −1.2% |
| Zin(n) (1.40 kΩ + j0.40 kΩ at 1.1 MHz, in series with R1) | −0.9% |
| X's wire (30 fF) | −0.5% |
| R1's own capacitance (16 fF at each end) | −0.3% |
| the conveyors' admittance at X and z | −0.1% at X; ±0.1% at z, whose conductance raises f0 |
| gm's phase, the conveyors' gains, Zin(p) with the Norton source | below 0.05% each |

doc/plots/model_ac.png (drawn by `make mc` from its tt run) lays the
model's |ibp| and |ilp| over the transistors' |ibp| in the four states.

C1 comes to 2.97 pF and C2 to 3.18 pF in all at tt, n = 1 (the top level's
comment estimates 3.0 and 2.93 pF; its z estimate predates the extraction).

### 8.2 Switches (R17, R31)

The ota3 block run prints unit 1's TG drop in each state and, at n = 4, gm
again with unit 4's TG gates a quarter of the rail weaker on each side. Until
the review's R31, the model took g_unit = g_on/(1 − loss) and then
gm = n·g_unit·(1 − loss), so the loss cancelled, and its test could not fail:
with gm_weak_n4 changed from 105.1 to 90 µS the loss went from 0.1% to 26%
and f0(4) stayed at 2.172987 MHz.

Now the switch is a term of its own (coaxtune/model.py, Switch). A unit's gm
is g_unit·(1 − sens·r_on·i_tail), where g_unit is its gm with no drop on the
TG, sens the share of it lost per volt of drop, r_on the TG's on-resistance
and i_tail the unit's tail current at the corner. The block run measures
r_on and i_tail with a replica of unit 4's TG (the cell's xgp and xgn sizes,
which a test holds equal) held at that unit's own terminal voltages, so that
its current is the tail's and its drop the unit's. sens is the weak pass's
secant slope, an upper estimate, since the tail loses current faster as its
cascode nears triode. g_on and g_off come from a fit of the four states'
|gm| (the off units' leakage), and g_unit = g_on/(1 − sens·r_on·i_tail).
In the bench the product r_on·i_tail is the measured drop, so the model
gives the measured gm. A change in the switch (its size, or its
on-resistance at a corner) or in the tail current now moves f0: the tests
scale r_on by 5 and by 20 and see f0(4) move by
√((1 − k·loss)/(1 − loss)) − 1 within 5% of the shift. The block run
refuses a replica whose r_on·i_tail misses the unit's drop by over 5%.

The table below is from the design before attempt 9 of section 6.1 (the
older form of the term, the same drops). The model bench of the clean-clone
CI run named in the datasheet prints the new terms at each corner
(switch_ron_ohm, switch_itail_ua, switch_loss_pct).

| corner | TG drop | loss of a unit's gm | g_off | fit residual |
|---|---|---|---|---|
| tt | 18.7 mV | 0.04% | 0.001 µS | 0.003% |
| ss_cold 1.08 V | 37.4 mV | 0.28% | −0.000 µS | 0.003% |
| ss_hot 1.08 V | 31.8 mV | 0.32% | 0.005 µS | 0.008% |
| ff_cold | 11.1 mV | 0.02% | 0.000 µS | 0.001% |
| ff_hot | 11.4 mV | 0.02% | −0.038 µS | 0.13% |

At 1.08 V the switch costs at most a third of a per cent of gm (0.16% of
f0). At ff_hot g_off is negative: the three off units take 0.11 µS, 0.43% of
gm_n1, from n = 1 (the fit's residual there is 0.13%). Its cause was not
traced. In the clean-clone CI run of commit d065bec, with OTA3
extracted, the replica gives r_on = 1315 Ω and i_tail = 17.5 µA (23.0 mV)
at tt, and the switch costs 0.065% of a unit's gm. At 1.08 V it costs
0.67% (ss_cold, 2571 Ω, 45.6 mV) and 0.69% (ss_hot, 2226 Ω, 38.7 mV). The
datasheet's section 7 lists all five corners.

### 8.3 Supply injection (R2)

The model's psr_pct (vmid's ripple into OTA3's reference and both conveyors'
references, and OTA3's own supply path into xp) against the ac bench's, tt:
0.35 against 0.74% at n = 1, 1.34 against 1.66% at n = 4; the same share at
the other corners (0.35 to 0.48 against 0.72 to 0.83% at n = 1). The model
reads low by 0.16 to 0.59 points: the conveyors' and the output mirror's own
supply paths have no block run and are not in it. No row judges it.

### 8.4 Monte Carlo (`make mc`)

10 000 samples of the model at tt, seed 20261224. gm spreads from 20
fixed-seed mismatch samples of the ota3 block run at tt (`signoff sim
crossings/crossings.toml ota3_gm --samples 20`, OTA3 extracted): 2.87%
common to all units and 3.25% for each unit's own (1σ). Passives: rppd and
cmim each 3.33% (the kit's ±10% corners as 3σ), C1 and C2 together, R1
apart.

| | mean | σ | 0.1% | 99.9% | inside the row |
|---|---|---|---|---|---|
| f0(n=1) | 1.0794 MHz | 0.0443 MHz | 0.953 MHz | 1.232 MHz | 100.00% (0.8 to 1.5 MHz) |
| f0(4)/f0(1) | 1.985 | 0.028 | 1.905 | 2.076 | 100.00% (1.7 to 2.2) |

The ratio's σ is a little under the ac bench's 30-sample mismatch run
(1.933 to 2.067, about 0.033): the conveyors' mismatch is not in the model.
The corners' own spread (process, supply, temperature) is not sampled; the
corner rows hold it. Histogram: doc/plots/model_mc.png. The figures are
the output of `make mc` on the committed design (5 min 56 s on two cores:
the model bench at tt, the 20-sample mismatch run, 9 s for the 10 000
samples); the same steps run by hand before it gave the same figures.

`make mc` reads the run.log of each mismatch sample, and a sample that is
garbled or lacks gm_n1 or gm_n4 fails the run. It used to read every log
under the run and skip any it could not use, so a damaged sample would have
been dropped from the spread without a word. Run again after that change on
commit e89ac35, it gave the released circuit's figures of the datasheet
again: f0(1) 1.1023 ± 0.0436 MHz and ratio 1.9853 ± 0.0223 from 20 samples,
with the same two plots to the byte.

### 8.5 Circuit fault of the model (R23)

tests/faults/bias_ref_wide.patch draws the bias's pMOS reference xmp0 at
w = 4u. Checked by hand first: `signoff sim signoff/coaxtune.toml ac model
--corner ss_hot` on a patched copy gave f0_n1 0.699 MHz (row 0.8 to
1.5 MHz) and the model's f0(1) 0.6994 MHz against the transistors' 0.6992
(clean: 0.8770 against 0.8762); OTA3's supply at n = 4 fell from 92.5 to
51.3 µA and the conveyors' from 43.8 to 24.2 µA. In `signoff run --only
faults` the fault's run failed the row at ss_hot and ss_cold (0.756 MHz;
0.860 MHz at tt). That check then runs the whole specification on a clean
copy at one core; it was stopped after 7 minutes, so the check's own verdict
was not seen.

### 8.6 A block-run figure lost on the landing machine

The landing CI of commit 8fca445 failed row model at tt with "cdu block run:
figure g_zc_n1_im is missing", although the same commit had passed two
clean-clone runs here. The model's runner wrote ngspice's stdout and stderr
to one file. ngspice buffers stdout and flushes it at 4 kB and at each
progress line ("Reference value"), whose count depends on how fast the run
goes, while stderr (the gmin stepping notes of each operating point) is
written at once. When a flush fell inside a printed line, the next
operating point's note landed in it, and `g_zc_n1_im` became
`g_zc_n1Note: Starting dynamic gmin stepping`. Six copies of the cdu block
deck run together on two cores here cut that line in four of the six runs,
with 15 to 17 progress lines each. signoff's own bench runs are not
exposed, since it starts ngspice with a line-buffered stdout (`stdbuf -oL`,
read in each run's run.log.cmd).

The fix is one runner, `coaxtune/spice.py`, used by the model, `make sim` and
`make headroom`. It writes stdout to NAME.log and stderr to NAME.err, takes
the figures from stdout alone and looks for error lines in both. The R22
check reads the redefinition warning, which ngspice gives on stderr, from
both files. `make blocks` keeps the two streams apart in the same way.
tests/test_spice.py runs a stand-in simulator (tests/cases/ngspice_fake)
that cuts a figure line with a stderr note. Three copies of the model bench
at tt, run together on two cores on the landing's path, gave 13 to 20
progress lines in the cdu block run and read every figure. Row model was
met at −0.14% worst in each.

Two clean-clone `.ci/run`s after the fix were green, with SIGNOFF PASS for
both configurations and row model met at all five corners. The run of
commit 15cef7e was held to two cores and shared the machine with the other,
so its `make test` took 4332 s. The run of commit 049443e was held to the
other six cores and took 1568 s. The cdu block run gave 12 to 23 progress
lines across them.

## 9. Repairs before the drawings

The review of the stage-3 circuit (R31 to R34) and its held-out runs (R40
to R42) asked for the repairs below before the conveyors and the output
mirrors are drawn. The brown-out (R40) is in section 6.2 and the model's
switch term (R31) in section 8.2. Figures are from `signoff sim` runs of
single benches with OTA3 extracted and the other blocks as schematics,
unless a note names another run.

### 9.1 Lowpass output (R33)

The review read the lowpass output's THD at −41.6 dB at tt (n = 4) and
−25.4 dB under mismatch at ff_hot. ilp drives the next stage, so rows
thd_lp (every corner) and thd_lp_mc (the thd_mc run's ten samples at
ff_hot) now hold it at −40 dB like the bandpass output.

- **What made the distortion, nominal.** At ff_hot, with n = 4 held static,
  three parts in order of size. First, OTA3's own xm current: the xm swing
  drove xp2c, the pMOS copy's cascode with 2 mV of margin, out of
  saturation. With xm held at a fixed voltage the branch read −46.7 dB
  instead of −40.2 dB. Second, the xm diode swinging 2 ± 1.2 µA. Third, a
  smaller part in the output copy.
- **Fix.** xp3 and xp4 become 0.5u × 0.5u slices, still 1:4. Their larger
  Vsg holds xm 0.55 V or more below vdd, which leaves xp2c 170 mV or more
  above vdsat. A 1 µA sink at a3 (two NU in series) and a 4 µA sink at a4
  give the diodes 3 µA − I_LP/4 and 12 µA − I_LP, while their cascodes
  keep 2 µA and 8 µA, so ilp is still 8 µA − I_LP. A half-width NU for the
  1 µA missed NU/2 by up to 10% over the corners, the series pair by 1.4%.
  xp3 and xp4 are up to 42 mV into triode at ff_hot, both at one vds while
  a3 = a4. Nominal lowpass THD, worst state: −49.3, −50.4, −46.4, −48.5
  and −45.0 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. The supply
  current at tt, n = 4 rose from 221.5 to 226.4 µA. These figures are from
  the clean-clone CI run of d065bec, the attempts' below from runs of the
  change on the circuit of b2feb88, before the hold's repair was merged.
- **Attempt 1, four-slice copies in OTA3.** xp2 and xn3 each made of two
  series pairs of two slices in parallel, in the cell and its layout (LVS
  matched), with the new outmirror. The offset at xm fell from 0.39 to
  0.24 µA rms, but the lowpass's worst sample read −39.8 dB, and the
  bandpass's thd_mc −39.3 dB (sample 10): the 24 more extracted devices
  shift the mismatch draws, and the same sample drawn in the former order
  reads −46.2 dB with either OTA3. Reverted.
- **Attempt 2, a half-width NU for the 1 µA.** Worst sample −39.56 dB, the
  best figure seen. Dropped for the sink's 10% error over the corners.
- **Attempt 3, 12u cascodes over xp3 and xp4, so that both saturate.**
  Sample 10 rose to −43.5 dB, but sample 2 fell to −39.2 dB: the larger
  cascode gates put second harmonic on vbpc, and the bandpass THD at
  ss_cold moved to −44.4 dB. The ff_hot start-up run also stopped with
  'timestep too small'. Reverted.
- **Smaller tries, not kept.** A 4 µA sink at ilp with a 3 µA diode: the
  next stage's nMOS diode holds ilp at 0.16 to 0.31 V at ff_hot, so the
  sink's cascode left saturation (−39.3 dB nominal, −30 dB in sample 2).
  A 3 µA sink at xm with ilp at 12 µA: −42.3 dB nominal, −37.0 dB in
  sample 2, where a +0.84 µA offset put the diode back at 2.2 ± 1.2 µA,
  and the port's quiescent changed. xp3 and xp4 at l = 1u: xm swung
  240 mV peak to peak and OTA3's xn3c left saturation (−36.3 dB, n = 4).
- **What was left under mismatch, and what is.** In the change's runs on
  the circuit of b2feb88, with the new outmirror and before the hold's
  repair was merged, three of the ten samples at ff_hot read −39.17 (sample 2, n = 1), −39.38
  (sample 5, n = 1) and −39.82 dB (sample 10, n = 4), the other seven
  −40.5 dB or better. At n = 1 it is OTA3's own output distortion, which ilp
  passes on. A DC current at X must be carried by xp, so one unit's gm
  parks z off vmid (a 0.5 µA injection at X moves z by 16.0 mV at n = 1,
  ff_hot, in an operating point of d55ae6e's circuit), and the unit's xp
  carries −39.6 to −41.7 dB of second harmonic.
  An ideal source that took that DC out of X, for diagnosis only, moved xp
  from −41.3 to −45.7 dB and ilp from −40.0 to −45.5 dB. Sample 10 at n = 4
  is the xp3 to xp4 mismatch acting through a3 ≠ a4 while both sit in
  triode. The hold's repair (section 6.2) added four devices to cdu, which
  shifted the draws of every device after them. On the same fixed seed the
  row has since read −40.30 dB at worst (sample 8, n = 4), met by 0.3 dB,
  both on the circuit of 5ffdd2e (`signoff sim ... thd --corner ff_hot` on
  commit 7145cd8) and in the clean-clone CI run of d065bec, after the
  change of section 9.2, which keeps the draws. Another seed gives −37.8 dB (section 9.2). The
  row is met on its seed, so it is not in signoff/pending, but its margin
  is not a design margin, and the three attempts above stand.

### 9.2 THD under mismatch after the hold's repair

- **Symptom.** After the hold's repair and the lowpass change, the locked
  row thd_mc read −38.74 dB at ff_hot, sample 5, with all four states of
  that sample at −38.7 to −39.8 dB (nominal −49.7 dB at worst). The
  landing CI run of 5ffdd2e failed on it, and `signoff sim ... thd
  --corner ff_hot` on commit 7145cd8 gave the same figures. Every figure
  of this section is from the schematic with OTA3 extracted. The runs
  with a block's mismatch off or with other sizes were copies of that
  run's decks, outside the repository.
- **Cause.** Found by switching the mismatch off block by block in a copy
  of sample 5's run (mm_ok = 0 on every MOS of a block). Each device's
  draws follow all earlier devices', so blocks were switched off from the
  netlist's end: with outmirror's mismatch off the sample read −45.0 to
  −48.0 dB, with OTA3's off as well no better, and with cdu's off too
  −50.0 dB. In sample 5 the zc diode xp1 and the ibp copy xp2, one
  2u × 0.5u slice each, differed by 8% in current, and xp1 sat 12 mV above
  vdsat at the operating point (n = 1, 1.32 V). The signal's peaks took it into triode.
- **Fix.** Two slices on each side (w = 4u, ng = 2). In sample 5 xp1 sits
  41 mV above vdsat, and the sample reads −46.5 to −49.1 dB. In the
  clean-clone CI run of d065bec the row reads −44.43 dB at worst
  (sample 6), its 40 values −63.0 to −44.4 dB. Nominal
  THD at ff_hot is −50.7 to −54.9 dB (was −49.7 to −55.7), at ss_cold
  −45.5 dB (was −45.1). Sizes alone changed, so the draws are unchanged.
- **Also tried on sample 5, not kept.** xp1 and xp2 at 4u × 1u: −40.8 dB,
  and the nominal n = 4 fell from −55.7 to −51.9 dB. At 2u × 1u: −39.1 dB.
  Cascodes xp1c and xp2c at 12u: −41.1 dB. Both: −43.2 dB. Four slices:
  −46.5 dB, nominal −51.1 to −53.1 dB.
- **Open: another seed.** With `--seed 7` (ten more samples at ff_hot,
  `signoff sim ... thd` on commit d55ae6e) the
  bandpass reads −38.62 dB in one sample (2 of 40 values over −40 dB) and
  the lowpass −37.84 dB in another. With the n conveyor's mismatch off, the
  first sample reads −50.1 dB. Its output copies into z and zc carried 5%
  and 10.5% less than the copy into n. Copies of twice the width with
  15 kΩ of degeneration brought it to −42.7 dB and the lowpass sample to
  −40.2 dB, but the n conveyor's phase margin fell to 50.4° at ff_hot and
  THD at ss_cold to −40.3 dB, from the larger gates on ng. 20 kΩ gave the
  same. Half- and third-width mirror cascodes (xnmac, xnmbc), for
  headroom, left the sample at −38.5 dB. None was kept. The conveyors are
  drawn in the next stage, whose budget asks for 3 dB inside the THD rows.

### 9.3 Measurements under test (R32)

benches/wells.py writes wells_fwd.ctl, which takes its window from
wells_from and wells_to and its figure's name from wells_name, and
wells_save.ctl. benches/settle.ctl takes settle_from, settle_to and
settle_name and watches vm, ib and il. The 10 µs ramp, the brown-out, the
200 µs ramp and the overdrive bench include the same two files. The
pytest cases run small ngspice decks through them.

- **Wells.** A pMOS whose source stands a known voltage over its well gives
  that figure. A reversed junction prints a negative figure, and a
  v(well) − v(source) swap is not read as forward bias. Of two devices at
  unequal bias the worse is taken in both orders. Each probed device moves
  the figure when it alone is biased. A window holds only what lies inside
  it. A missing probe, an empty window and missing window bounds give no
  figure, so the row reads the run as failed.
- **Settling.** vmid 2% low for 50 µs settles at 50 µs. 0.5% off counts as
  settled. Each of the three vectors alone sets the time, and a negative
  output settles on its magnitude. Two windows in one run give two figures.
  An RC behind a ramp settles at the computed time at 10 and 20 ns steps.
  A missing vector, a window outside the run and a zero final value give no
  figure.
- **Skips.** The tests of startup_slow.ctl and of the logic bench fail when
  ngspice or iverilog is missing (R34).

### 9.4 Phase margin under mismatch (R41)

Row pm_mc holds every OTA loop's phase margin at 50° or more in five
fixed-seed mismatch samples at ff_hot, the corner of the least nominal
margin (the n conveyor at n = 4, 53.8°). The review's other seed gave
52.8° at worst. In the clean-clone CI run of commit d065bec the row reads
53.2° at worst. The row is met with 3.2° to spare, against the 53° that
the next stage budgets for the extracted loops.

### 9.5 Input range (R42)

`make overdrive` ran the thd deck at 4 and 10 µA peak and a burst of ten
cycles at 2, 4 and 10 µA at ff_hot and ss_hot (commit d065bec, OTA3
extracted). The table below gives the worst state of each run. The
recovery is the time from the burst's end until vmid and both outputs stay
within 1% of their quiescent values. The 2 µA THD and thd-deck wells are
the sign-off run's (clean-clone CI run of d065bec).

| corner | peak | THD bandpass | THD lowpass | wells, thd deck | wells, burst | ibp in the burst | recovery |
|---|---|---|---|---|---|---|---|
| ff_hot | 2 µA | −50.7 dB | −45.0 dB | 173 mV | 173 mV | 3.0 to 7.1 µA | 1.23 µs |
| ff_hot | 4 µA | −35.3 dB | −29.8 dB | 235 mV | 236 mV | 1.0 to 9.2 µA | 1.44 µs |
| ff_hot | 10 µA | −11.5 dB | −14.6 dB | 384 mV | 386 mV | 0.05 to 13.2 µA | 1.66 µs |
| ss_hot | 2 µA | −46.2 dB | −46.4 dB | 169 mV | 169 mV | 3.0 to 6.9 µA | 1.56 µs |
| ss_hot | 4 µA | −36.4 dB | −31.9 dB | 237 mV | 237 mV | 1.4 to 8.6 µA | 1.85 µs |
| ss_hot | 10 µA | −18.8 dB | −16.8 dB | 336 mV | 335 mV | 0.02 to 10.5 µA | 2.12 µs |

The specified input is 2 µA peak. At 4 µA the bandpass THD is −35 to
−37 dB and the lowpass's −30 to −32 dB, both at n = 4. At 10 µA the
bandpass output clips near zero, and the wells reach 386 mV at ff_hot,
inside the 400 mV row with 14 mV to spare. Every burst recovers within
2.2 µs.

## 10. CI time

In a clean-clone run of commit b2feb88 on a loaded machine, the benches'
run time split as thd 48% (15 runs, 10 of them thd_mc's samples), startup
16%, steps 11%, startup_slow 9%, ac 8%, model 4% and the rest 3%. Before the
conveyors and the output mirrors are drawn, `make test` had to come down to
20 minutes on 8 cores, so that the next stage's three extractions fit in
30. Every deck now prints ngspice's `rusage time` before each reset and at
its end, and `make test` tabulates each bench's CPU time from the run's
logs (coaxtune/cputime.py).

### 10.1 Cuts

- **thd and steps share one stimulus.** benches/tones.spice and
  benches/tones.ctl hold the tones, the select sequence and the DFT
  windows. Each state lasts 12 µs (tone from 2 µs, DFT over 4 µs from
  6.4 µs), and the transient takes 4 ns steps, where it took 80 µs at 2 ns.
  Known answer: a linear RLC network with Q = 1.5 behind the same stimulus
  gives gain 1 at f0, its own selectivity and no distortion at both steps,
  and the 4 ns figures equal the 2 ns ones (tests/test_tones.py). On the
  whole filter at ss_cold the old and new decks agreed within 0.04 dB in
  THD and gain and 0.1 dB in selectivity.
- **supply takes 100 ns steps.** The supply current at tt read 221.54 µA
  before and after.
- **startup at 20 ns steps, then back at 10 ns.** At 20 ns the start-up
  figures agreed with 10 ns within 0.03 µs and 1 mV at the five corners
  (commit e407e5e) in half the CPU time, and an RC behind a ramp settles at
  the computed time at both steps (tests/test_settle.py). Once outmirror
  gained its diode sinks (commit 5ffdd2e), the 20 ns run stopped with
  'timestep too small' at the Schmitt trigger's flip in the hold's release
  at tt, and the clean-clone CI run of that commit failed on it. In a copy
  of that run at tt, 10 ns and 5 ns steps got through, and so did 20 fF on
  hb0 at 20 ns. The bench is back at 10 ns
  steps, which costs about 110 s a corner (212 to 219 s a corner in the
  run below).
- **Kept.** No row, corner, sample or state was dropped. The slow ramp
  keeps 10 ns steps (at 20 ns it stopped at ss_cold's release).

### 10.2 CPU time per bench

Section 11.7 gives the same table for the signal path drawn.

The table below is from the clean-clone run of `.ci/run` on commit d065bec
(8 cores, printed by `make test`). Times are ngspice's CPU seconds summed
over each bench's runs at each corner. Mismatch samples count under their
corner: ff_hot's thd holds thd_mc's ten samples and stab's pm_mc's five,
and tt's ac holds ratio_mc's thirty.

| bench | runs | tt | ss_cold | ss_hot | ff_cold | ff_hot | all runs | share |
|---|---|---|---|---|---|---|---|---|
| thd | 15 | 94 | 102 | 103 | 98 | 1116 (11 runs) | 1513 | 27% |
| startup | 5 | 212 | 219 | 218 | 218 | 216 | 1083 | 20% |
| ac | 35 | 717 (31 runs) | 39 | 26 | 28 | 25 | 835 | 15% |
| startup_slow | 5 | 166 | 166 | 160 | 161 | 161 | 814 | 15% |
| steps | 5 | 104 | 115 | 110 | 103 | 97 | 529 | 10% |
| stab | 10 | 29 | 45 | 37 | 33 | 172 (6 runs) | 316 | 6% |
| model | 5 | 61 | 88 | 53 | 57 | 51 | 309 | 6% |
| noise | 5 | 23 | 33 | 24 | 19 | 16 | 115 | 2% |
| supply | 1 | 4 | | | | | 4 | 0% |
| all | 86 | | | | | | 5520 | 100% |

OTA3's own configuration took 51 s more (its alone bench at five
corners). `make test` took 920 s (15.3 minutes) on 8 cores, against 1725 s
in the clean-clone run of cf35245, with two more rows under mismatch
(thd_lp_mc reads thd_mc's run, pm_mc adds five stab runs) and the
brown-out inside the start-up bench's n = 4 run. A second clean-clone run, on commit 965fda7,
whose changes are comments and documents, gave the same values.csv and took
902 s.

## 11. The signal path drawn

OTA3 is redrawn and the conveyors and output mirrors are drawn, each by its
own klayout.db script, and every bench simulates the three extractions.
Figures in this section come from `signoff run` of each block's own
configuration, from `signoff extract`, and from single-bench runs
(`signoff sim signoff/coaxtune.toml BENCH --corner C`) on the commits
named. The clean-clone CI run of the final circuit is in section 11.7.

### 11.1 Layout module

`layout/kit.py` holds what the three scripts share. It places a kit PCell
with its pins (a transistor with its gate strap below or above the active,
a tap, a MIM, an rppd), a via stack, a row of items, a channel of Metal3
tracks in the order a script declares, a Metal4 riser, a port label and a
well. A channel raises when a pin's net has no declared track or two nets
of one slot overlap. It never picks a track. Each script places its own
block and declares every net's layer and track in a table.

### 11.2 OTA3 redrawn (R26 to R29)


`layout/ota3.py` places the half units in two rows of four columns,
A B C D over D C B A, the lower row turned over about the centre channel.
The single slices stand in a centred group of four slots, A B C D and
D C B A in alternate rows. Every net's track and riser is declared in the
script. Each half unit holds five device rows from the centre channel
outward. These are the nMOS diodes and copies, their cascodes with the
switch's nMOS, the bulk-driven pair in its z and vmid wells, the switch's
pMOS beside the phase-lead MIM, and the tail beside its cascode. Metal3
tracks and Metal4 risers lie at a 0.5 µm pitch, and a track lies 0.55 µm
from its row. z and vmid lie between vss lines on every layer where they
run. On Metal3 each has a vss guard on either side, and at the two edges
the z riser stands outermost with vss beside it, then vmid between two vss
risers. The figures below are from `signoff run signoff/ota3.toml` on the
layout of commit 3729930, unchanged since, which ends SIGNOFF PASS (DRC zero, LVS match, the fault caught), with
124.1 × 96.4 µm, 11 957 µm². The wells are as before. The eight z wells
take 530.9 µm² with 263.7 µm of perimeter, the eight vmid wells 365.7 µm²
with 216.5 µm, and the eighteen vdd wells 1 693.8 µm² with 668.7 µm.

The per-unit wiring below sums each net's capacitors in the extraction
(`signoff extract signoff/ota3.toml ota3`), in fF.

| net | u1 | u2 | u3 | u4 |
|---|---|---|---|---|
| cs | 85.42 | 85.37 | 85.37 | 85.38 |
| dz | 80.12 | 80.08 | 80.15 | 80.13 |
| dm | 85.96 | 85.91 | 85.92 | 85.95 |
| pm | 27.08 | 27.19 | 26.46 | 27.28 |

The shared nets carry 216.6 fF on z, 147.3 fF on vmid, 150.3 fF on xp and
62.3 fF on xm. The table below gives the coupling of z and vmid to the
lines that carry supply ripple, in fF, before and after the vss guards.

| pair | guards by bias lines | guards by vss |
|---|---|---|
| z to vdd | 30.9 | 1.9 |
| z to vbp | 18.4 | 0.4 |
| z to vbpc | 26.6 | 0.3 |
| z to vgb | 54.5 | 10.2 |
| vmid to vdd | 62.5 | 0.2 |
| vmid to vbp | 18.3 | 0.4 |
| vmid to vbpc | 0.3 | 0.1 |
| vmid to vgb | 33.3 | 7.3 |

What is left to vgb lies in the bulk-driven devices themselves. Their gate
straps and gate contacts stand over their own z and vmid wells, and an
extraction of the devices alone, up to Metal1, gives 15.6 fF of the
17.5 fF. The ac bench at tt (`signoff sim signoff/coaxtune.toml ac`, before
C1 and C2 were retuned) gives the supply ripple in % below, with f0(1) at
1.042 MHz.

| OTA3 | n = 1 | n = 2 | n = 3 | n = 4 |
|---|---|---|---|---|
| schematic | 0.77 | 1.02 | 1.25 | 1.47 |
| drawn, guards by bias lines | 1.54 | 2.11 | 2.57 | 2.98 |
| drawn, guards by vss | 1.13 | 1.50 | 1.85 | 2.13 |

The rest of the excess lies on other nets. xp meets vdd for 29.7 fF,
xm meets vbpc for 20.9 fF, and u3's n1 and u4's t1 lie beside vbp in the
centre channel (18 and 19 fF). The table below gives the unit phase at
2.2 MHz, in degrees, from bench `alone` of `signoff run signoff/ota3.toml`
in the clean-clone CI run of 24846d6 (with the output mirrors of section
11.4 on xm).

| corner | u1 | u2 | u3 | u4 | spread |
|---|---|---|---|---|---|
| tt | −1.461 | −1.501 | −1.437 | −1.385 | 0.117 |
| ss_cold | −1.146 | −1.196 | −1.138 | −1.085 | 0.111 |
| ss_hot | −1.660 | −1.731 | −1.653 | −1.580 | 0.152 |
| ff_cold | −1.347 | −1.379 | −1.320 | −1.274 | 0.105 |
| ff_hot | −1.732 | −1.999 | −1.932 | −1.889 | 0.266 |

The spread at ff_hot misses its 0.2° target. The schematic gives −0.083°
in every unit at tt, but a spread of 0.814° at ff_hot (u1 −0.896°, the
others −0.08° to −0.09°). At ff_hot the off units' leakage passes a lagging
current into xp in every state but the last, so u1, taken alone, carries
that of the three others. The drawn wiring shifts that current and so
the u1 figure.

- **Split MIMs not matched.** netgen adds both area and perimeter of
  parallel cap_cmim, so two 3.68 µm squares cannot match one 5.2 µm square.
  Fix: xcl split into xcla and xclb in the cell, 3.68 µm squares.
- **Wells too close (NW.b1, NBL.c, NBL.d).** The z and vmid wells of a half
  unit stood 1.25 µm apart, the centre's vdd well 1.95 µm from a z well.
  Fix: 2.85 µm between the half unit's wells, 2.4 µm more around the
  centre group.
- **Well notches (NBL.a).** The ties' own n-well stood 0.04 µm outside the
  drawn well. Fix: the drawn wells reach 0.1 µm past the ties.
- **Unequal wiring.** The centre group's risers ended at their unit's track,
  so unit 4's dz carried 9 fF more than unit 1's (61 to 70 fF). Fix: those
  risers and the upper half units' stubs cross the whole centre channel.
- **Unit phase spread 0.44°.** One unit's pm riser ran beside another
  unit's dz riser across the centre channel (7.3 fF). Fix: each unit's lines
  keep to their own side of the slot, pm farthest out (0.134°).
- **Area 17 006 µm².** The first cut took 137.8 × 123.4 µm against the
  12 000 µm² target. The MIM's row set the column at 20.0 µm, and every
  track took 0.7 µm. Fix: the tail's cascode moved beside the tail, so the
  column takes 16.4 µm, and tracks and risers at a 0.5 µm pitch
  (11 819 µm²).
- **Wells of two columns too close (NW.b1, NBL.c, NBL.d).** In the
  narrower column the vmid well of one column stood 0.75 µm from the next
  column's z well. Fix: a well gap of 3.0 µm between the two columns of a
  pair.
- **Metal2 area (M2.d).** With the first track 0.55 µm from its row, a
  gate's stub to that track covered 0.12 µm². Fix: such a stub goes on
  past the gate contact to 0.15 µm².
- **Unit phase spread 0.246° at ff_hot, open.** It was 0.174° at the
  0.7 µm pitch. The centre channel alone back at 0.7 µm gave 0.209°
  (12 914 µm²), and each unit's centre tracks reordered to keep cs and dm
  off dz gave 0.259°. The cause is the off units' leakage (0.814° on the
  schematic, with u1 lagging most). On the drawing u1 lags least: the
  wiring more than offsets that current, and the denser the wiring the
  more. The other four corners stay within 0.152°. With the vss guards
  it reads 0.266°, again with u1 lagging least.
- **z and vmid beside ripple.** z and vmid ran beside vdd, vbp, vbpc and
  vgb (z 30.9 fF to vdd, vmid 62.5 fF), and the filter's supply ripple
  at n = 4 read 2.98 % against 1.47 % on the schematic. Fix: vss guards
  on both sides of z and vmid in the centre channel and in the rows'
  channels, z's riser outermost at each edge and vmid's between two vss
  risers (2.13 %).
- **Area 12 087 µm² with the guards.** Row 2's channel took a ninth track,
  which widened two gaps in each half, and each edge took a tenth riser.
  Fix: the centre channel's lines end at the outermost risers, and the
  right edge's risers stand 0.5 µm from the dummies' well as at the left
  (11 957 µm²).
- **vss declared twice.** Unit 1's switch line in channel 3 is vss, so a
  guard there named vss failed. Fix: the guards carry their own names
  (vss6, vss7), joined to vss by the risers.
- **vgb's track moved away, no gain.** vgb's track at the far side of row
  2's channel left z at 10.6 fF to vgb. Pulling the wells' lower edge up
  to the active, a trial that breaks the well rules, took only 1.4 fF off.
  The coupling lies in the devices' gate straps over their wells. Open.
- **xp and xm between vss guards.** With vdd, vbpc and vbp moved among
  the unit separators, xp's coupling to vdd fell from 29.7 to 11.8 fF, but
  the ripple at n = 4 rose to 2.29 %. The separators then lay beside the
  n1 lines of units 1 to 3 (18 fF each), and n1 feeds the output copy.
  Fix: none yet. The separators keep their order, and the lead for the
  rest is to keep every n1 line off vdd, vbp and vbpc.

### 11.3 Conveyors drawn

`layout/cdu.py` draws both conveyors in one cell, 138.7 × 94.0 µm
(13 030 µm²). Each bulk-driven pair stands A B B A, each half in its own
well (pb, vmid, vmid, pb and nb, vmid, vmid, nb). The mirror loads are
split A B B A and their low cascodes interleave finger by finger. The p
conveyor's copies stand A B B A with dummies. The n conveyor's copies stand
whole, B A C with the copy into n at the centre, and their rppd in two
series halves each, A B C C B A between dummy resistors. The copies' gates
share one poly strap reached at its centre, so ng carries no track along
the row. cdu and outmirror hold no subcircuits of their own, so their inner
nets keep the schematic's names in the flat extraction, and the wells
bench's probes (xcdu.ptl, xcdu.ng and the like) read the extracted nets.
`signoff run signoff/cdu.toml` ends SIGNOFF PASS, and the row
cdu_gain_1m reads 0.9996 to 1.0003 over the five corners (clean-clone CI
run, section 11.7). The
extraction (`signoff extract signoff/cdu.toml cdu`, commit febbb7e) puts
497 fF of wiring in the cell. The table below gives the nets that set the
loops, in fF.

| pg | ng | pd1 | nd1 | peb | neb | p | n | x | z | zc |
|---|---|---|---|---|---|---|---|---|---|---|
| 10.9 | 11.6 | 19.6 | 32.4 | 20.7 | 18.6 | 11.1 | 11.1 | 7.9 | 9.2 | 8.7 |

- **NBL.c and NBL.d between the bulk wells.** The ntap PCell draws nBuLay
  0.24 µm round its tie, and a tie at the end of one well sat 2.16 µm from
  the next well of another net. Fix: 4.0 µm between bulk wells (was
  2.8 µm).
- **Risers on one x.** Four pairs of Metal4 risers met in the first table
  (pe0 and pc0, neb and nc2, nea and nc1, ng and neb). Fix: each moved to
  another pin of its net, declared in the riser table.
- **ng at 17.3 fF.** The first cut ran a Metal3 track along the six copy
  gates and put the pull-down xngd at the row's end. At ff_hot a schematic
  probe gave the n loop 0.17° of margin per fF on ng, 0.065° per fF on n
  and 0.013° per fF on nd1, and on the p side 0.26° per fF on pg. Fix: the
  shared poly strap, xngd between the xnmbc halves and an empty slot beside
  ng (13.1 fF, then 11.6 fF with the copies whole).
- **The n loop at 51.3° at ff_hot (budget 53°).** The schematic with no
  wiring gave 55.5°, and the drawn cell cost 4.2°. Fix: xncc from 0.15 to
  0.17 pF (10.6 µm square), which gave 54.4° for the n loop and left the p
  loop the lesser at 54.1° (`signoff sim ... stab --corner ff_hot`, commit
  6e32e3a). An 11 µm square gave 56.3°, but it slows the n conveyor, whose
  |Zin(n)| is already over its budget at the hot corners.
- **THD at ss_cold 3 dB worse with the conveyors drawn.** With every other
  block as in commit 65d6fa6, the bandpass read −42.8 dB at ss_cold (n = 4)
  with cdu extracted and −46.1 dB with its schematic. Wiring loads did not
  explain it. Copies of the schematic's run with all of cdu's extracted
  loads to vss read −45.9 dB, and with its coupling capacitors −46.1 dB.
  The n conveyor's copies split in two 1.5 µm halves read −43.2 dB. The
  narrower finger shifts the threshold, ng rises, and ng's headroom at
  1.08 V and −20 °C is what the n conveyor's THD depends on (section 6.1).
  Fix: the copies drawn whole, 3 µm each (−45.3 dB at ss_cold, commit
  febbb7e). The p conveyor's copies and the other split devices keep the
  schematic's finger width, except the p mirror's single 4 µm fingers,
  drawn as 2 µm halves on both sides alike.

### 11.4 Output mirrors drawn

`layout/outmirror.py` draws the output mirrors in 40.4 × 20.6 µm
(833 µm²). The pMOS rows hold zc → ibp as A B B A and xm → ilp as
B B A B B with xp3 at the centre, a dummy between the groups, each cascode
above its main device. The nMOS sinks stand xn4 xn4 xn1 xn3 xn4 xn4 with
dummies, each cascode above its unit. Each main row turns its pins up into
one Metal3 channel shared with its cascode row. The extraction (commit
febbb7e) puts 57.9 fF of wiring in the cell, 6.5 fF on zc, 8.4 fF on xm,
1.9 fF on ibp and 4.5 fF on ilp. The one well is on vdd and carries no
signal.

- **Stubs from the lower row stopped short.** The first kit.Channel drew
  each Metal2 stub down from its pin to a track below, so the stubs rising
  from the main rows never reached their vias (LVS found vdd without four
  pMOS sources, DRC 109 errors). Fix: a channel's stubs run either way, and
  where a main device and its cascode have pins one above the other, the
  lower row's net takes the lower track.
- **Lowpass THD under mismatch with the mirrors drawn.** thd_lp_mc read
  −38.68 dB at ff_hot, sample 10, against −41.15 dB with the schematic's
  mirrors on the same seed (OTA3 extracted, cdu schematic). Nominal figures
  agreed within 0.1 dB. With outmirror's own mismatch off the sample read
  −39.63 dB extracted and −39.72 dB on the schematic, so the other blocks'
  draws put it near the row and outmirror's draws move it about ±1.5 dB.
  The drawn cell has 38 devices (27 slices, 11 dummies) where the
  schematic has 15. Section 11.6 follows it up.

### 11.5 Well junctions and the retune (R30)

Magic's extraction on this kit carries no n-well junction, so each drawn
bulk-driven well keeps an estimated load at the top level, now computed
from the drawn wells. The kit's n-well diode (ddnwpsub in diodes.lib) gives
70.13 aF/µm² of area (mj 0.3874, vj 0.3357 V), 471.3 aF/µm of perimeter
(mjsw 0.2843, php 0.6372 V) and 5.61 fF a well for its corner term (mjsw
0.3029, php 0.51 V). At the wells' reverse bias of 0.6 V (vmid at tt) these
scale by 0.672, 0.828 and 0.790. The table below gives the sums.

| load | wells | area (µm²) | perimeter (µm) | at 0 V (fF) | at 0.6 V (fF) | was (fF) |
|---|---|---|---|---|---|---|
| cwz, OTA3's z wells | 8 | 530.9 | 263.7 | 206.4 | 163.4 | 70 |
| cwpb, the p conveyor's pb wells | 2 | 93.7 | 57.0 | 44.7 | 35.5 | 20 |
| cwnb, the n conveyor's nb wells | 2 | 134.9 | 73.0 | 55.1 | 43.7 | 25 |
| cwm, OTA3's vmid wells | 8 | 365.7 | 216.5 | 172.6 | 137.2 | 0 |
| cwm, the conveyors' vmid wells | 4 | 228.7 | 130.0 | 99.8 | 79.3 | 40 |

cwz takes 163 fF of wells and 30 fF of wire between the blocks (193 fF,
was 100 fF for four wells of 18 fF and the wire), cwpb 36 fF, cwnb 44 fF
and cwm 216 fF. The block decks cdu_zin and cdu_alone carry the same
values, and a test holds them equal to the top level's.

With the three blocks extracted and these loads, f0(1) read 1.042 MHz and
Q(1) 1.192 at tt (commit 3729930). C1 = Q/(ω0·R1) gives 3.03 pF at X in all
and n·gm/(R1·C1·ω0²) 3.96 pF at z. Both totals scaled by 1/1.055, with Q's
ratio nudged 0.7%, take 139 fF off C1's MIM and 232 fF off C2's: 41.97 µm
and 44.34 µm squares (were 43.06 and 46.05 µm). The ac bench then gives
f0(1) 1.100 MHz and Q(1) 1.20 at tt (commit 37c1ee9).

### 11.6 Margins on the extracted signal path

The budgets of this stage are a phase margin of 53° in every loop at every
corner and THD 3 dB inside the −40 dB rows. Every locked row is met with
the three blocks extracted (section 11.7). The phase margin is met:
53.56° at worst (ff_hot, the n conveyor at n = 4) and 53.25° in the
project's mismatch row (commit ba151a6). Nominal THD meets it: −43.7 dB
at worst (ss_hot) in the clean-clone run of 24846d6. Under mismatch at
ff_hot it does not.

- **Lowpass THD at ff_hot, nominal.** With the three blocks drawn the
  lowpass read −41.4 dB at ff_hot (n = 1) and the bandpass −47.6 dB, where
  OTA3 alone drawn had given −45.0 and −50.7 dB. Removing the z and vmid
  couplings to vgb, vbpc, vbp and vdd with negative capacitors in a copy
  brought them to −43.8 and −49.8 dB, which led to the vss guards of
  section 11.2 (−43.9 and −50.2 dB).
- **Attempt 1, the xm diode at 4 µA.** Across the ten samples at ff_hot the
  lowpass THD follows ilp's quiescent. Samples whose xm offset took the xm
  diode down read −37.9 to −39.8 dB with ilp at 7.2 to 7.9 µA, and those
  with ilp above 9 µA read −47 dB or better. The a3 sink became one NU
  (2 µA, was two NU in series) and the a4 sink four NU (8 µA), so xp3
  carries 4 µA − I_LP/4 and ilp stays 8 µA − I_LP. Nominal lowpass THD at
  ff_hot went from −43.9 to −45.7 dB, and thd_lp_mc from −37.91 dB (seven
  of forty values over −40 dB) to −39.86 dB (one), with the other blocks'
  draws unchanged (`signoff sim ... thd --corner ff_hot` on commit 65d6fa6,
  without and with the change). The supply current at tt rose by 5 µA to
  231.4 µA. The larger Vsg holds xm lower. `make headroom` (commit
  46cb54e) puts xp3 and xp4 up to 73 mV into triode at ff_hot (42 mV
  before), OTA3's xp2c 232 mV or more above vdsat, and OTA3's xn3c 10 mV
  above vdsat at ss_hot, its least.
- **Attempt 2, the n conveyor's copies whole.** Made for THD at ss_cold
  (section 11.3), it removed three devices from cdu and so moved every
  later draw. thd_lp_mc then read −38.66 dB (sample 5, n = 1, three values
  over) and thd_mc −40.71 dB (sample 3, n = 1).
- **Attempt 3, where the offsets come from.** Switching mismatch off block
  by block from the netlist's end in copies of two samples' runs on commit
  65d6fa6 showed the lowpass
  sample to come mostly from OTA3 (−39.0 dB with outmirror's mismatch off,
  −43.9 dB with OTA3's off too) and the bandpass sample mostly from cdu
  (−44.7 dB with OTA3's and outmirror's off, −50.0 dB with all three). A
  30-seed operating-point run of one OTA3 unit's schematic at ff_hot, a
  hand deck outside the repository, gives its DC
  output offsets as 0.73 µA rms at xp and 0.20 µA rms at xm. Taken group by
  group, the xp offset comes from the pMOS mirror (0.36 µA rms, 0.5 ×
  0.3 µm slices), xn2 (0.34 µA rms, one 0.5 × 1 µm slice whose error the
  4:1 mirror multiplies), the nMOS diodes (0.23), xn1 (0.20) and the pair
  (0.13), and the xm offset from its single-slice copies xp2 and xn3
  (0.16 µA rms). A DC current at X must be carried by xp, so it parks z
  off vmid, most at n = 1 (section 9.1). The pMOS mirror at four times the
  area alone cut the xp offset only to 0.55 µA rms. A real cut needs the
  dm to pm path's copies enlarged together with xdm, which slows dz and dm
  and costs unit phase, or pm at full scale, which costs 22 µA at n = 4
  against the supply row. Neither was drawn in this stage. thd_lp_mc and
  the THD budget under mismatch stand in signoff/pending with their
  figures.
- **The model bench's operating point at tt.** One state's operating point
  in the model bench's copy of the ac deck failed (gmin and source
  stepping, then the transient op) where the ac bench's own converged.
  Fix: a .nodeset near the solution in benches/ac.sp. The ac results are
  unchanged to 6·10⁻⁹, and the model bench meets its row at tt, ss_cold
  and ff_hot (commit ba151a6).

### 11.7 CI time with the three drawings (R39)

The clean-clone run of `.ci/run` on commit 24846d6 (8 cores, empty HOME)
ran `make test` in 1 259 s, within the stage's 30 minutes. It gave SIGNOFF
OPEN for coaxtune (only coaxtune:spec:thd_lp_mc failed, and it stands in
signoff/pending) and SIGNOFF PASS for cdu, ota3 and outmirror. The spec
check of signoff/coaxtune.toml took 1 030 s of it. The three drawings add
devices and wiring to every transient, so the benches' CPU time rose from
5 520 s to 7 606 s. The table below gives each bench's CPU time in seconds
(ngspice's rusage, from the run's logs, `python3 -m coaxtune.cputime`).

| bench | runs | tt | ss_cold | ss_hot | ff_cold | ff_hot | all runs | share |
|---|---|---|---|---|---|---|---|---|
| thd | 15 | 130 | 136 | 125 | 131 | 1507 (11 runs) | 2028 | 27% |
| startup | 5 | 308 | 305 | 314 | 318 | 297 | 1542 | 20% |
| ac | 35 | 1027 (31 runs) | 44 | 37 | 39 | 33 | 1180 | 16% |
| startup_slow | 5 | 229 | 226 | 225 | 222 | 220 | 1122 | 15% |
| steps | 5 | 147 | 143 | 139 | 142 | 141 | 712 | 9% |
| stab | 10 | 49 | 65 | 43 | 50 | 239 (6 runs) | 447 | 6% |
| model | 5 | 86 | 105 | 79 | 84 | 65 | 419 | 6% |
| noise | 5 | 28 | 38 | 29 | 31 | 26 | 152 | 2% |
| supply | 1 | 6 | | | | | 6 | 0% |
| all | 86 | | | | | | 7606 | 100% |

The drawn blocks' own configurations add little: their rows take 9 s (cdu)
and 31 s (ota3) of CPU over the five corners. An earlier clean-clone run of
commit a6a067a, with the same circuit and the lowpass row's pending key not
yet in the check's form, gave the same values.csv and ended SIGNOFF FAIL
for coaxtune on that key.

## 12. Power cycle (R43)

Figures in this section are from the start-up bench, OTA3, cdu and
outmirror extracted and bias schematic. The five corners' figures of the
circuit as built come from the clean-clone CI run of commit 6cf3c3e, and
the rest from `signoff sim crossings/crossings.toml startup` outside CI on
the commits named, at the five corners and at ss, 1.32 V, −20 °C with wcs
passives (x_ss_cold_hi_wcs, the crossing). Cases with other edges or off
times come from a copy of that bench, run by hand from a settled state at
n = 4.

- **Symptom.** A power cycle (the supply to 0 V in 1 µs, 20 µs off, back
  in 1 µs) left the replica's source 438.6 mV over its well vmid at
  ss_cold and 512.3 mV at the crossing (row 400 mV, commit e7509fe). The
  other corners met the row (122.9 to 319.0 mV), settling was within
  38 µs everywhere, and a first power-up met it at the same corners.
- **Cause, found by probing the cycle.** A 1 µs fall does not trip the
  level detector, because kn's capacitor to vdd drags kn down with the
  supply and ok stays up. hold stays low, and its own capacitor to vdd
  couples it to −0.30 V. vgb keeps 0.28 V and vbn 0.40 V through the off
  time, since the gate-drive amplifier and every pull-down are unpowered.
  On the return hold starts below vss and ok at 0.15 V, so hold lags the
  supply by about 0.18 V. The replica's pMOS conducts from about 0.45 V
  while xpds is still off, and srep rises to vgb plus the replica's
  source-gate voltage with vmid near 0 V behind its filter.
- **Fix.** vmid keeps its charge for microseconds once the supply has
  gone (12 pF behind the divider). A pMOS in its own well at vmid, gated by
  vdd, lifts poff once vdd is a threshold under vmid, and six nMOS clear
  hold, holdb, ok, tc, vgb and vbn to vss, the state a first power-up
  starts from. An nMOS gated by vdd holds poff at vss while the supply is
  up, and in a 0.55 V dip poff stays under 0.1 mV (tt and ff_cold). xpds is
  w = 2u, so that it sinks the replica's current from a gate near 0.45 V.
  Rows wells_cycle and cycle hold the case at every corner, and row
  wells_cycle_x of crossings/crossings.toml at the crossing (`make
  crossings`). In the CI run of 6cf3c3e the wells read 164.2, 270.2, 150.0,
  172.6 and 122.9 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the
  settling 31.5, 31.4, 33.0, 29.3 and 30.9 µs. At the crossing the wells
  read 250.0 mV (commit 6cf3c3e). The brown-out rows did not move, and the
  10 µs ramp's wells fell from 254.4 to 221.0 mV at ss_cold.
- **Attempt 1, a reset of vgb, vbn, hold, ok and tc with xpds as it was.**
  342 mV at ss_cold and 262 mV at the crossing. vbn came down only to
  0.15 V, since poff follows vmid, 0.54 V at ss_cold, and the 0.5 µm xpds
  could not sink the replica's current from a gate near 0.45 V.
- **Attempt 2, the same with xpds at w = 2u.** 270 and 250 mV.
- **Attempt 3, vgb and vbn alone.** 365 and 341 mV. The hold's own reset
  carries most of the fix: with hold at vss when the supply returns, it
  follows the supply as in a first power-up and clears vgb itself.
- **Attempt 4, vgb and hold alone.** 266 and 262 mV, and the same with
  ok and tc added. A 10 µs return then gave 410.9 and 417.5 mV on the
  p conveyor's tail over vmid, because vbn kept 0.41 V and turned the
  tails on before hold parked vbp. vbn's and holdb's resets went in.
- **tc's reset leaked into the delay.** Drawn first at l = 0.3u (commit
  cb7612a), it leaked 6.4 nA at ff_hot against the delay's sink of about
  70 nA, and the 200 µs ramp's release margin at ff_hot fell from 230.2 to
  204.4 mV (clean-clone CI run of 84b6803). This kit's nMOS leaks least at
  minimum length (1.1 nA at l = 0.13u, a lone device at 0.6 V), and xpot
  is 0.13 µm long now. The margin reads 225.5 mV in the run of 6cf3c3e.
- **The model's OTA3 block run lost its operating point.** In the
  clean-clone CI run of fbcfffd, ota3_gm's operating point at n = 4, tt
  failed through gmin and source stepping into ngspice's transient op,
  which left the hold latched (1.4 nA in OTA3), and the model bench
  refused the run, so row model failed at tt. The same deck had converged
  on 84b6803, whose bias differed only in xpot's length. As in the ac
  bench, a starting guess near the solution (.nodeset on the bias lines,
  vmid, X, zc and xm) removes the chance. With it the model bench
  converged at all five corners, with row model at −0.28 to +0.34%, the
  figures of the run of 84b6803.
- **Other edges and off times**, by hand on the circuit of commit
  fbcfffd. The table below gives the worst forward bias of each case.

| case | ss_cold | x_ss_cold_hi_wcs |
|---|---|---|
| 1 µs fall, 20 µs off, 10 µs return | 253.1 mV | 231.5 mV |
| 10 µs fall, 20 µs off, 10 µs return | 356.9 mV | 185.3 mV |
| 1 µs fall, 200 µs off, 1 µs return | 253.4 mV | 255.5 mV |
| 1 µs fall, 2 µs off, 1 µs return | 137.4 mV | 128.5 mV |
| 1 µs fall, 5 µs off, 1 µs return | 163.3 mV | 128.5 mV |

  With 10 µs edges at ss_cold the detector trips in the fall, and the
  figure is the n conveyor's input device, as in the brown-out. The old
  circuit gave 356.9 mV there too, and 418.5 and 438.2 mV with the 10 µs
  return.
- **CI time.** `make test` took 2992 s on 8 cores in the clean-clone run
  of 6cf3c3e, on a slower machine than the run of 24846d6 (section 11.7,
  1259 s). The benches whose decks did not change took 2.0 to 2.6 times
  their CPU time there, and startup 2.9 times, since its n = 4 run now
  lasts 404 µs in place of 262 µs. The table below gives each bench's CPU
  time in seconds in the run of 6cf3c3e (`python3 -m coaxtune.cputime`).

| bench | runs | tt | ss_cold | ss_hot | ff_cold | ff_hot | all runs | share |
|---|---|---|---|---|---|---|---|---|
| thd | 15 | 343 | 363 | 330 | 352 | 3779 (11 runs) | 5168 | 28% |
| startup | 5 | 927 | 905 | 925 | 919 | 858 | 4534 | 24% |
| ac | 35 | 2380 (31 runs) | 102 | 75 | 78 | 70 | 2705 | 15% |
| startup_slow | 5 | 426 | 446 | 452 | 441 | 444 | 2210 | 12% |
| steps | 5 | 335 | 361 | 335 | 353 | 360 | 1744 | 9% |
| model | 5 | 192 | 243 | 172 | 191 | 154 | 952 | 5% |
| stab | 10 | 97 | 150 | 108 | 112 | 477 (6 runs) | 943 | 5% |
| noise | 5 | 64 | 83 | 73 | 63 | 57 | 340 | 2% |
| supply | 1 | 15 | | | | | 15 | 0% |
| all | 86 | | | | | | 18610 | 100% |

## 13. Brown-out at the trip point (R45)

Figures in this section are from the brownout_trip bench (a 10 µs ramp,
n = 4, then a dip of 20 µs with 1 µs edges from 80 µs), OTA3, cdu and
outmirror extracted and bias schematic, with ibias and the source's vdd/2
node following the supply unless a line says otherwise. The five corners'
figures at 0.65 V come from `signoff sim signoff/coaxtune.toml
brownout_trip` on the circuits of commits 48b8cca (before) and f848489
(after). The other dip levels come from copies of that run's netlist at
the same corner, with bias swapped in, run by hand.

- **Symptom.** A dip to 0.65 V at ss_cold, a few millivolts under the
  level detector's trip point, left the n conveyor's tail node ntl
  565.1 mV over n, the well of its input device xna (row wells_trip,
  400 mV). The brown-out rows dip to 0.55 V, far under the trip point,
  where ok and hold switch within half a microsecond.
- **Cause.** Near its trip point the detector's ok falls over
  microseconds, and hold rises over about a microsecond. xpdn took vbn to vss from hold
  near 0.45 V, while vbp was parked only once holdb had fallen, about
  0.15 µs later. In that window the n conveyor's mirror cascodes were off
  and its pMOS tail still drove. ng rose to 0.65 V, the output copy on ng
  pulled n from 0.42 to 0.06 V, and ntl stayed near 0.5 V. The order in
  which the hold parked vbp and took vbn to vss was the fault, not the
  clamps' divider.
- **Fix, attempt 1.** xpdk, an nMOS with its gate on vbp, sits under
  xpdn, so vbn falls only once xpup has lifted vbp a threshold above vss.
  In a dip the hold asserts at 0.40 to 0.66 V of supply, and in every
  tripping dip that was run the tails stopped before the loads' cascodes.
  Row wells_trip then reads 182.0 mV at ss_cold, and 183.1, 154.6, 224.4 and
  169.0 mV at tt, ss_hot, ff_cold and ff_hot, where 0.65 V does not trip
  the detector, unchanged. In the start-up bench the 0.55 V brown-out's
  wells fell from 328.3 to 162.8 mV at ss_cold and from 189.4 to 119.8 mV
  at ss_hot, and the other rows kept their figures, as did startup_slow
  (release margin 225.5 mV at ff_hot). At the crossing of `make
  crossings` (ss, 1.32 V, −20 °C, wcs) the power cycle still reads
  250.0 mV, and the brown-out 222.9 mV.
- **What the fix leaves.** In dips to 0.55 and 0.50 V at ss_cold, xpup
  cannot lift vbp against the running pMOS reference at that supply. vbn
  and vbp stay up through the dip, and the conveyors run on while X, n and
  z settle near mid-rail (162.8 and 229.2 mV of forward bias). From 0.58 V
  up, and at the other corners in every tripping dip that was run, both
  lines park. xpdk's gate adds a few femtofarads from vbp to vss, and the
  supply-ripple figure at tt rose from 2.154 to 2.169% (row 5%).
- **Attempt 2, a copy of a tail senses vbp.** A pMOS on vbp held a node
  high while the tails conducted, and an inverter of it gated xpdk, so
  that vbp's load stayed on the vdd side. It read 561.7 mV at 0.65 V. vbp
  sits at 0.09 V in operation at that supply, and vbn fell with hold,
  before vbp moved, as without the sense.
- **Attempt 3, xpdk at w = 0.5u.** The same figures at ss_cold, and the
  ripple figure rose by 0.004 points only, but ngspice stopped at the
  release of the hold at ss_hot ('timestep too small' on ibias). xpdk is
  w = 2u, which ran at every corner.
- **Sign-off.** In the clean-clone CI run of f848489 row wells_trip read
  183.1, 182.0, 154.6, 224.4 and 169.0 mV at tt, ss_cold, ss_hot, ff_cold
  and ff_hot, wells_brownout 308.5, 162.8, 119.8, 337.3 and 210.4 mV, and
  wells_cycle 164.2, 267.1, 150.0, 172.6 and 122.8 mV. The mismatch draws
  moved with the new device: thd_mc −44.43 dB (sample 2), thd_lp_mc
  −39.38 dB (sample 2, n = 1, still pending) and pm_mc 52.55°. `make
  test` took 2067 s on 8 cores, and brownout_trip 808 s of CPU time in
  five runs, 6% of the total.
- **The ota3 block bench lost an operating point.** In the same run the
  op before the 2.2 MHz ac of n = 3 at ff_cold fell through gmin and
  source stepping into ngspice's transient op and latched the hold, and
  unit 3's phase read 178.6°. The gm rows passed, since the state's
  1.9 MHz ac had converged. A .nodeset, as in ac.sp and ota3_gm.sp, put
  the spread back at 0.105° to 0.267° (commit b61efad).

The table below gives the worst forward bias of each case a few
millivolts under its corner's trip point, before and after the fix, and
how long after the supply reached the dip level the hold asserted. The
collapsing ibias comes from vdd through a source whose current falls as
tanh((vdd − v(ibias))/0.1 V).

| corner, ibias | dip to | hold asserts after | before | after |
|---|---|---|---|---|
| ss_cold, following the supply | 0.63 V | 0.9 µs | 324.6 mV | 162.0 mV |
| ss_cold, following the supply | 0.645 V | 2.2 µs | 484.2 mV | 188.9 mV |
| ss_cold, following the supply | 0.65 V | 3.8 µs | 565.1 mV | 182.0 mV |
| ss_cold, following the supply | 0.655 V | 9.9 µs | 632.9 mV | 177.9 mV |
| ss_cold, collapsing | 0.705 V | 1.6 µs | 476.6 mV | 143.7 mV |
| ss_cold, collapsing | 0.71 V | 2.3 µs | 577.7 mV | 138.6 mV |
| ss_cold, collapsing | 0.715 V | 6.3 µs | 668.0 mV | 135.9 mV |
| tt, following the supply | 0.542 V | 3.2 µs | 504.6 mV | 309.0 mV |
| ss_hot, following the supply | 0.61 V | 15.2 µs | 202.1 mV | 175.8 mV |
| ff_cold, following the supply | 0.472 V | 2.2 µs | 181.9 mV | 184.4 mV |
| ff_hot, following the supply | 0.395 V | 18.0 µs | 197.8 mV | 197.5 mV |

  With ibias following the supply the trip point lies between 0.655 and
  0.658 V at ss_cold, 0.542 and 0.544 V at tt, 0.61 and 0.615 V at ss_hot,
  0.472 and 0.475 V at ff_cold, and 0.395 and 0.40 V at ff_hot. At tt the
  309.0 mV after the fix is OTA3's unit tail over z, as in the 0.55 V
  brown-out at tt (308.5 mV), and not the hold's order.
