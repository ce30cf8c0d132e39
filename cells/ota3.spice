*-------------------------------------------------------------------------------
* ota3.spice  bulk-driven transconductor, four switchable unit pairs
*-------------------------------------------------------------------------------

*---- unit ---------------------------------------------------------------------
.subckt ota3_unit vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en enb

*---- tail ---------------------------------------------------------------------
* 7 PU + 7 PUC, 17.5 uA: 15 for the pair, 2.5 for xms
* PUC's drain may fall to vdd-0.35 V; cs sits at vmid + 0.1 V*vdd/1.2 V, so
* PUC stays 18 mV or more above vdsat (least at ss_hot, make headroom)
xmt   t1   vbp   vdd  vdd   sg13_lv_pmos  w=14u   l=2u    ng=7
xmtc  t2   vbpc  t1   vdd   sg13_lv_pmos  w=14u   l=0.5u  ng=7
* TG in series with the tail: its on-resistance stays out of gm
* at the tail, where its pMOS is strongly on at 1.08 V and -20 C
* w=8u: small drop, PUC saturated at ss_hot
* l=0.2u: at 0.13u the off units' leakage added 0.2 % HD2 at ff_hot
xgp   t2   enb   cs   vdd   sg13_lv_pmos  w=8u    l=0.2u  ng=2
xgn   t2   en    cs   vss   sg13_lv_nmos  w=1u    l=0.2u  ng=1

*---- bulk-driven pair ---------------------------------------------------------
* 24 um at 0.31 uA/um, 7.5 uA each; gmb/Id about 4.1 /V at tt
* own n-wells: z (in every state) and vmid
xmz   dz   vgb   cs   z     sg13_lv_pmos  w=24u   l=0.5u  ng=4
xmm   dm   vgb   cs   vmid  sg13_lv_pmos  w=24u   l=0.5u  ng=4
* HD2 trim, bulk on z in xmz's well, drain to vss
* It takes part of the tail, less as z rises, so the pair's share
* grows with v(z) and cancels the body effect's second-order term (gm falls
* as the source-well forward bias shrinks). xmz and xmm still match.
xms   vss  vgb   cs   z     sg13_lv_pmos  w=6u    l=0.5u  ng=2

*---- nMOS loads ---------------------------------------------------------------
* low-voltage cascode diodes, slice 0.5u x 1u per 1.9 uA
* dense enough to keep dzc saturated except at ff_hot (7 mV into triode
* there, make headroom)
* small gates for a fast dz/dm pole; l=1u for matching
* cascode slice 1u x 0.5u: a 2u cascode added 0.5 deg at 2.2 MHz, 85 C
* every copy in whole slices
xdz   dz1  dz    vss  vss   sg13_lv_nmos  w=2u    l=1u    ng=4
xdzc  dz   vbnc  dz1  vss   sg13_lv_nmos  w=4u    l=0.5u  ng=4
xdm   dm1  dm    vss  vss   sg13_lv_nmos  w=2u    l=1u    ng=4
xdmc  dm   vbnc  dm1  vss   sg13_lv_nmos  w=4u    l=0.5u  ng=4
* xp sink, copy of dz 1:1
* xp is mirrored: it sits at vmid, only 0.1 V below cs, too close for a
* pair drain
xn1   n1   dz    vss  vss   sg13_lv_nmos  w=2u    l=1u    ng=4
xn1c  xp   vbnc  n1   vss   sg13_lv_nmos  w=4u    l=0.5u  ng=4
* dm copy 1:4 into pm, 1.9 uA
xn2   n2   dm    vss  vss   sg13_lv_nmos  w=0.5u  l=1u    ng=1
xn2c  pm   vbnc  n2   vss   sg13_lv_nmos  w=1u    l=0.5u  ng=1

*---- pMOS mirror --------------------------------------------------------------
* low-voltage cascode diode, slice 0.5u x 0.3u per 1.9 uA
* l=0.3u: a fast pm pole with six slices on it
* cascode slice 2u x 0.5u, wide for a low Vsg (vbpc = vbp - 0.1 V)
xpm   pm1  pm    vdd  vdd   sg13_lv_pmos  w=0.5u  l=0.3u  ng=1
xpmc  pm   vbpc  pm1  vdd   sg13_lv_pmos  w=2u    l=0.5u  ng=1
* xp source, 4:1 copy of pm (xmm's current)
xpo   po1  pm    vdd  vdd   sg13_lv_pmos  w=2u    l=0.3u  ng=4
xpoc  xp   vbpc  po1  vdd   sg13_lv_pmos  w=8u    l=0.5u  ng=4

*---- lowpass output xm --------------------------------------------------------
* quarter-scale difference, 1.9 uA: one slice of pm, one of dz
* zero quiescent, both signs
xp2   p21  pm    vdd  vdd   sg13_lv_pmos  w=0.5u  l=0.3u  ng=1
xp2c  xm   vbpc  p21  vdd   sg13_lv_pmos  w=2u    l=0.5u  ng=1
xn3   n3   dz    vss  vss   sg13_lv_nmos  w=0.5u  l=1u    ng=1
xn3c  xm   vbnc  n3   vss   sg13_lv_nmos  w=1u    l=0.5u  ng=1

*---- phase lead ---------------------------------------------------------------
* 41 fF from z into dm
* s*C*v(z) into dm leads by C/gm, which tracks the delay of the bulk-driven
* devices and mirrors with temperature (both grow as gm falls). Inside the
* unit, it acts only while the unit is on and scales with n; at ff_hot the
* off units' leakage still passes some (-0.5 deg at n=1).
* MIM bottom plate (MINUS) on z, which carries C2 anyway
* two halves, one in each half unit; netgen adds the perimeters of parallel
* MIMs, so one 5.2u square would not match them
xcla  dm   z                cap_cmim      w=3.68u l=3.68u
xclb  dm   z                cap_cmim      w=3.68u l=3.68u

.ends ota3_unit

*---- ota3 ---------------------------------------------------------------------
.subckt ota3 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en1 en2 en3 en1b en2b en3b
* four instances, no m=, so mismatch acts per unit
* unit 1: TG tied on, so that all four units match
xu1  vdd  vss  vmid  vgb  vbp  vbpc  vbn  vbnc  z  xp  xm  vdd  vss   ota3_unit
xu2  vdd  vss  vmid  vgb  vbp  vbpc  vbn  vbnc  z  xp  xm  en1  en1b  ota3_unit
xu3  vdd  vss  vmid  vgb  vbp  vbpc  vbn  vbnc  z  xp  xm  en2  en2b  ota3_unit
xu4  vdd  vss  vmid  vgb  vbp  vbpc  vbn  vbnc  z  xp  xm  en3  en3b  ota3_unit
.ends ota3
