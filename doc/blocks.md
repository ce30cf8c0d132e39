# Coaxtune block interfaces

The conventions every cell in `cells/` keeps, so that the blocks fit the top
level `cells/coaxtune.spice`. Sizes and their reasons stand beside the devices
in each cell file; this page holds only what crosses a block's edge.

## 1. Supplies and shared nets

| net | meaning |
|---|---|
| vdd, vss | 1.08 to 1.32 V; vss is the quiet ground of C1 and C2 |
| vmid | mid-rail, vdd/2 from an rppd divider and two cap_cmim RC sections in `bias`; sets DC levels only, carries no signal current |
| vgb | gate bias of every bulk-driven pMOS, set in `bias` by a replica (below) |
| vbp, vbpc | gate and cascode gate of pMOS current sources |
| vbn, vbnc | gate and cascode gate of nMOS current sinks |

## 2. Unit devices (copy the geometry; scale by ng or by repeated devices)

- PU, pMOS current unit: `sg13_lv_pmos w=2u l=2u`, source at vdd, gate vbp:
  2.5 µA. Its cascode PUC: `sg13_lv_pmos w=2u l=0.5u`, gate vbpc.
- NU, nMOS current unit: `sg13_lv_nmos w=1u l=2u`, source at vss, gate vbn:
  2 µA. Its cascode NUC: `sg13_lv_nmos w=1u l=0.5u`, gate vbnc.
- BD, bulk-driven pMOS: `sg13_lv_pmos l=0.5u`, gate vgb, each in its own
  n-well (its bulk is its input), at 0.31 µA per µm of width. `bias` sets vgb
  so that a BD device whose well is at vmid and which carries 0.31 µA/µm has
  its source 100 mV (scaled with vdd/1.2 V) above vmid. Every BD device in the
  IP runs at that density, so its source sits about 100 mV above its well.

## 3. Signs of the currents (current driven out of a pin into the node outside)

- `cdu`, p conveyor: p is a virtual ground at vmid; a current i pushed into p
  comes out of x as −i (a CCII−; the sign only inverts the bandpass output).
- `cdu`, n conveyor: n is a virtual ground at vmid; the current In that R1
  pushes into n is pulled out of z (i_out(z) = −In), and the conveyor sinks
  I_Q,bp + In (I_Q,bp about 5 µA) from zc.
- `ota3`: i_out(xp) = +n·gmb·(v(z) − v(vmid)); xp drives X. xm carries the
  lowpass current at quarter scale, push-pull with no quiescent:
  i_out(xm) = +n·gmb·(v(z) − v(vmid))/4 = I_LP/4. A full-scale xm would
  have needed 108 to 120 µA against OTA3's 100 µA budget.
- `outmirror`: holds zc and xm a gate-source drop below vdd. zc → ibp is
  1:1, so ibp = I_Q,bp + In (5 µA quiescent) into the next stage's nMOS
  mirror. At xm it adds a 2 µA sink and mirrors 1:4 through cascodes that
  carry 2 µA and 8 µA, so ilp = 8 µA − I_LP:
  the lowpass output has the quiescent and scale of the architecture, with
  its sign inverted (the next stage sees it as a current either way).

With these signs the resonator X → R1 → n → z → OTA3 → X is a negative
feedback loop: v(X) up, In up, z discharged, i_out(xp) down.

## 4. Power-on hold

`bias` makes hold (high while vmid settles) and holdb inside itself. While
hold is high it clamps x, n and z to vh, a switched copy of the vmid divider
(equal to vmid within 1 mV, so that the clamps do not load vmid's filter), and
parks vbp at vdd and then vbn at vss, so that every current source is off, and
holds vgb at vss. vgb is held low, not high: with vgb high the tails'
off-leakage would float each bulk-driven source up until its source-well
junction carried it, 0.35 to 0.48 V of forward bias in the ramp bench; with
vgb low the bulk-driven devices stay on and their sources rest on their
drains. hold is high as soon as the level detector's output falls, so that a
brown-out asserts it at once, and low only once the detector is satisfied and
the delay has run out. A fall to 0 V faster than the detector follows is met
by a power-off reset inside `bias`: fed by vmid's charge, it takes hold,
holdb, vgb and vbn to vss while the supply is off, so that the return starts
as a first power-up does.

vbn falls only once vbp is a threshold above vss, so the tails stop before
the conveyors' loads even when hold rises slowly, as in a dip just under the
level detector's trip point (design notes, section 13). In a dip to 0.55 V
at ss_cold the hold cannot lift vbp against the running reference at that
supply. Both lines then stay up through the dip and the conveyors run on.

`cdu` reads hold from the shared lines, with no pin of its own: vbn at vss
while vbnc stays up (vbnc − vbn is 0.14 to 0.18 V in operation, 0.45 V or more
once the hold has taken vbn to vss). It then pulls both conveyors' stage-one
nodes ng and pg to vss, so that their output copies stop sinking from n, z and
X. Without that, vgb at vss joins ng and pg to the tails' nodes near vdd, and
after a brown-out the copies pulled X, n and z off vh towards vss (design
notes, section 6.2). The other blocks need no hold pin.

## 5. Loops brought out for the stability bench

A leaf cell that closes an amplifier loop brings the loop out on a pair of
pins, which the top level joins on one net and the `stab` bench cuts with a
probe: `bias` vga (amplifier output) | vgb (replica gate), and srep (replica
source) | ainm (amplifier input); `cdu` p (output stage) | pb (the p
conveyor's input well) and n | nb. `cells/coaxtune.spice` holds
`coaxtune_core`, which brings these pairs out, and `coaxtune`, which joins
them.

The pairs as `coaxtune_core` brings them out; `coaxtune` joins each pair on
one net, and its own pins are the datasheet's.

| loop | driver side | load side |
|---|---|---|
| p conveyor | iin (its output stage and the source) | pb (its input's well) |
| n conveyor | n (its output stage and R1) | nb (its input's well) |
| bias replica | vga (amplifier output) | vgb (replica gate, every BD gate) |

## 6. Pins of `ota3`

OTA3's pins, beside the signs above; vdd, vss, vmid, vgb and the bias lines
are the shared nets.

| pin | dir | meaning |
|---|---|---|
| z | in | bulk of the z-side device of every unit, compared with vmid |
| xp | out | i_out(xp) = +n·gm·(v(z) − v(vmid)); gm 26.3 µS per unit at tt (23.3 to 29.5 µS over corners); sits near vmid (X) |
| xm | out | lowpass output at quarter scale, push-pull, zero quiescent; must sit at vdd − 0.35 V or lower, so that xp2c stays saturated (outmirror holds it 0.55 V or more below vdd) |
| en1..en3, en1b..en3b | in | unit k+1 on for en_k high and en_kb low (band_select); unit 1 is always on |
| vbn | in | not used: the nMOS loads are diode-fed, only their cascodes take vbnc |

## 7. Pins of `outmirror`

The output mirror's pins; the bias lines are the shared nets.

| pin | dir | meaning |
|---|---|---|
| zc | in | the n conveyor sinks I_Q,bp + In (about 5 µA plus the signal) from zc, which sits one pMOS Vsg below vdd |
| xm | in | ota3's quarter-scale lowpass output; a 2 µA NU sink here gives the cascode's quiescent, and 2 µA more sunk below the cascode gives the diode 4 µA − I_LP/4, held 0.55 V or more below vdd |
| ibp | out | the current sunk from zc (1:1), sourced into the next stage's nMOS input mirror |
| ilp | out | 4 × the xm cascode's current = 8 µA − I_LP, sourced into the next stage's nMOS input mirror; its diode copy carries 8 µA more, sunk below its cascode |
| vbp | in | not used: the mirrors are diode-fed, vbpc sets their cascodes |
