* cdu: the current-difference unit of Coaxtune, two bulk-driven current
* conveyors written out in one subcircuit.
*
*   p conveyor (CCII-, the input port): p is a virtual ground at vmid; a
*     current i pushed into p comes out of x as -i.
*   n conveyor: n is a virtual ground at vmid; the current In that R1 pushes
*     into n is pulled out of z (i_out(z) = -In), and I_Q,bp + In (4 uA + In)
*     is sunk from zc.
*
* Each conveyor is a two-stage OTA and a class-A output stage:
*   stage 1  bulk-driven pMOS pair (BD units, gates at vgb, each in its own
*            n-well, 0.25 uA/um, l=0.5u); the input device's well is the
*            virtual-ground pin, the other well sits at vmid. Load: an nMOS
*            mirror cascoded by vbn-gated devices (see "low cascode" below).
*   stage 2  the class-A output: nMOS devices driven from the stage-1 output
*            node (pg, ng), one into the pin that closes the loop (p, n) and
*            identical copies into the outputs (x; z and zc), each over a
*            pMOS PU/PUC source where a source is needed.
*   loop     amplifier output -> p (n) -> the input device's bulk. Compensation
*            is indirect (cascode) Miller: cap_cmim from the pin into the
*            source of the stage-1 mirror cascode (peb, neb). The cap's current
*            reaches the high-impedance node through that cascode, so it does
*            not load pg/ng and there is no right-half-plane zero; this is what
*            lets |Zin| stay low up to 3 MHz (p) and 9 MHz (n) on 45 uA.
*
* Low cascode: every nMOS below the stage-1 output node (mirror and all output
* devices) sits under a cascode whose gate is vbn, so its drain (pea, peb,
* pe0, pe1, nea, neb, ne0-ne2) sits 0.08 to 0.13 V above vss over the corners
* (with bias's vbn). The stage-1
* output only sits one nMOS gate-source drop (0.22 to 0.41 V over the corners)
* above vss, too low for a vbnc cascode; the vbn cascode fits under it, lifts
* stage-1 gain from about 5 to 12-15, and gives every output copy the same
* drain voltage as the device it copies. The output branches add a vbnc
* cascode (NUC units) on top, for output resistance at x and z (x, with
* R1 = 60 kOhm and C1 on it, needs several MOhm).
*
* Loop cut for a stability probe (Tian or Middlebrook), in place: each
* conveyor's loop comes out on a pair of pins that the top level joins on one
* net: p (the output stage and the source) | pb (the bulk of xpa, the input
* device), and n | nb (the bulk of xna). The probe's driver side is p (n),
* its load side the bulk; nothing else connects to those bulks.
*
* Ports: vdd vss vmid vgb vbp vbpc vbn vbnc p x n z zc pb nb
* Supply: 44.2 uA from vdd at tt (both conveyors; the zc branch current comes
* from outmirror through zc and is not counted here).
*
.subckt cdu vdd vss vmid vgb vbp vbpc vbn vbnc p x n z zc pb nb

*------------------------------------------------------------------ p conveyor
* tail: 4 PU + 4 PUC units, 8 uA; 4 uA per BD device gives gmb = 17 uS each.
* The PUC cascode gives the tail the PU drain voltage of bias's reference (so
* it carries the reference density: 8% more without it) and leaves 0.27 V or
* more across the PUC at ss_cold (BD sources at vmid + 0.09 V)
xpt    pts  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u   ng=4
xptc   ptl  vbpc pts  vdd  sg13_lv_pmos w=8u   l=0.5u ng=4
* bulk-driven pair: BD units at 0.25 uA/um -> w=16u for 4 uA; two fingers put
* the drain in the middle (half the drain junction on pd1/pg)
* xpa: input device, its well is p (loop cut: this bulk terminal)
xpa    pd1  vgb  ptl  pb    sg13_lv_pmos w=16u  l=0.5u ng=2
xpb    pg   vgb  ptl  vmid sg13_lv_pmos w=16u  l=0.5u ng=2
* mirror load: l=2u for matching (WL = 8 um^2; with the pair, 6 mV sigma of
* input offset in a 30-sample mismatch run); its gate node pd1 is not the
* slow node, so the larger gates cost little bandwidth
xpma   pea  pd1  vss  vss  sg13_lv_nmos w=4u   l=2u   ng=1
xpmb   peb  pd1  vss  vss  sg13_lv_nmos w=4u   l=2u   ng=1
* low cascodes of the mirror, gate vbn: 0.33 uA/um puts pea/peb near 0.12 V,
* leaving the mirror devices out of triode and the cascode a drop to pd1/pg
xpmac  pd1  vbn  pea  vss  sg13_lv_nmos w=12u  l=0.5u ng=3
xpmbc  pg   vbn  peb  vss  sg13_lv_nmos w=12u  l=0.5u ng=3
* output stage, 8 uA a branch (class A for the 2 uA-peak input with margin):
* driven devices W/L = 16 at l=0.4u: gm = 160 uS at 8 uA, small gate load on
* pg (two devices), and a higher threshold than l=0.5u (reverse short channel)
* which keeps pg at 0.23 V or more at ff_hot for the cascodes below it
xpo0   pe0  pg   vss  vss  sg13_lv_nmos w=6.4u l=0.4u ng=2
xpoc0  pc0  vbn  pe0  vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xpocc0 p    vbnc pc0  vss  sg13_lv_nmos w=4u   l=0.5u ng=4
* copy into x: identical stack (4 NUC units on top)
xpo1   pe1  pg   vss  vss  sg13_lv_nmos w=6.4u l=0.4u ng=2
xpoc1  pc1  vbn  pe1  vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xpocc1 x    vbnc pc1  vss  sg13_lv_nmos w=4u   l=0.5u ng=4
* bias sources of the class-A stage: 4 PU + 4 PUC units (8 uA) into p and x
xps0   ps0  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u   ng=4
xpsc0  p    vbpc ps0  vdd  sg13_lv_pmos w=8u   l=0.5u ng=4
xps1   ps1  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u   ng=4
xpsc1  x    vbpc ps1  vdd  sg13_lv_pmos w=8u   l=0.5u ng=4
* indirect compensation, 0.16 pF (10.3u x 10.3u): phase margin 60 to 73 deg
* over the corners with the mixer's 1 pF || 50 kOhm on p; bottom plate on the
* low-impedance peb
xpcc   p    peb  cap_cmim w=10.3u l=10.3u
* estimated loads, not in the MOS model (go when drawn): n-well of each BD
* device to substrate (about 30 um^2 and 25 um of edge), wires
* the input device's well is the bulk pin pb (p at the top level)
cpwa   pb   vss  20f
cpwb   vmid vss  20f
cpwi   p    vss  10f
cpwg   pg   vss  5f
cpwd   pd1  vss  5f
cpwt   ptl  vss  5f

*------------------------------------------------------------------ n conveyor
* tail: 6 PU + 6 PUC units, 12 uA; gmb = 26 uS each: |Zin(n)| to 9 MHz needs the
* larger stage-1 transconductance (the output stage is held at 4 uA by zc)
xnt    nts  vbp  vdd  vdd  sg13_lv_pmos w=12u  l=2u   ng=6
xntc   ntl  vbpc nts  vdd  sg13_lv_pmos w=12u  l=0.5u ng=6
* bulk-driven pair: 6 uA each -> w=24u
* xna: input device, its well is n (loop cut: this bulk terminal)
xna    nd1  vgb  ntl  nb    sg13_lv_pmos w=24u  l=0.5u ng=2
xnb    ng   vgb  ntl  vmid sg13_lv_pmos w=24u  l=0.5u ng=2
* mirror load, l=2u for matching
xnma   nea  nd1  vss  vss  sg13_lv_nmos w=6u   l=2u   ng=2
xnmb   neb  nd1  vss  vss  sg13_lv_nmos w=6u   l=2u   ng=2
* low cascodes of the mirror, 0.5 uA/um
xnmac  nd1  vbn  nea  vss  sg13_lv_nmos w=12u  l=0.5u ng=3
xnmbc  ng   vbn  neb  vss  sg13_lv_nmos w=12u  l=0.5u ng=3
* output stage, 4 uA a branch (I_Q,bp at zc); W/L = 10 at l=0.4u: gm = 85 uS,
* three gates on ng kept small for the 9 MHz Zin
* main device into n
xno0   ne0  ng   vss  vss  sg13_lv_nmos w=4u   l=0.4u ng=1
xnoc0  nc0  vbn  ne0  vss  sg13_lv_nmos w=8u   l=0.5u ng=2
xnocc0 n    vbnc nc0  vss  sg13_lv_nmos w=2u   l=0.5u ng=2
* copy into z (-In out of z)
xno1   ne1  ng   vss  vss  sg13_lv_nmos w=4u   l=0.4u ng=1
xnoc1  nc1  vbn  ne1  vss  sg13_lv_nmos w=8u   l=0.5u ng=2
xnocc1 z    vbnc nc1  vss  sg13_lv_nmos w=2u   l=0.5u ng=2
* copy into zc (sinks 4 uA + In from outmirror's diode)
xno2   ne2  ng   vss  vss  sg13_lv_nmos w=4u   l=0.4u ng=1
xnoc2  nc2  vbn  ne2  vss  sg13_lv_nmos w=8u   l=0.5u ng=2
xnocc2 zc   vbnc nc2  vss  sg13_lv_nmos w=2u   l=0.5u ng=2
* bias sources: 2 PU + 2 PUC units (4 uA) into n and z
xns0   ns0  vbp  vdd  vdd  sg13_lv_pmos w=4u   l=2u   ng=2
xnsc0  n    vbpc ns0  vdd  sg13_lv_pmos w=4u   l=0.5u ng=2
xns1   ns1  vbp  vdd  vdd  sg13_lv_pmos w=4u   l=2u   ng=2
xnsc1  z    vbpc ns1  vdd  sg13_lv_pmos w=4u   l=0.5u ng=2
* indirect compensation, 0.12 pF (8.95u x 8.95u): phase margin 59 to 67 deg
* over the corners (4 deg less with 50 fF more wire on n)
xncc   n    neb  cap_cmim w=8.95u l=8.95u
* estimated loads (go when drawn): BD wells, wires
* the input device's well is the bulk pin nb (n at the top level)
cnwa   nb   vss  25f
cnwb   vmid vss  25f
cnwi   n    vss  10f
cnwg   ng   vss  5f
cnwd   nd1  vss  5f
cnwt   ntl  vss  5f

.ends cdu
