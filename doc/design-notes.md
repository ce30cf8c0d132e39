# Coaxtune design notes

Each design failure met while building the circuit: symptom, cause, fix. A
limit still missed after three recorded attempts stays in signoff/pending with
its attempts listed here. Figures name the run that made them; all are from
the schematic (ngspice, kit models) unless a note says otherwise.

## bias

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

## cdu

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

## ota3 and outmirror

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

## Top level

- **First whole-filter AC at tt (signoff sim ac, tt):** f0(1) 1.055 MHz and
  Q(1) 1.11 with C1 2.9 pF and C2 3.3 pF (OTA3's unit gm is 26.3 µS, not the
  design point's 27.5 µS). C1 3.0 pF and C2 2.93 pF in all give f0(1)
  1.102 MHz at tt.

## Benches (ngspice's control language)

- `>` and `<` in a control expression are redirections: comparisons are
  written `gt` and `lt`. `$n.txt` reads a variable named `n.txt`: file names
  are written `ac_n{$n}.txt`. A `.meas` in the netlist is not a vector that
  the control section can use: measures stand in the control section. Each
  `.noise` makes two plots, the spectra in the first.
