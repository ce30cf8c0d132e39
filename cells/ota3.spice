* ota3: bulk-driven transconductor with four switchable unit pairs (the split
* transistor network).  IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V.
*
* Ports: vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en1 en2 en3 en1b en2b en3b
*   z      input (bulk of the z-side device of every unit), compared with vmid
*   xp     i_out(xp) = +n*gm*(v(z)-v(vmid)), gm = 26.3 uS per unit at tt
*          (23.3 to 29.5 uS over corners); sits near vmid (X).  Output
*          admittance about 0.2 uS per on unit (0.82 uS at n=4) and 30 fF.
*   xm     lowpass output at quarter scale, push-pull with zero quiescent:
*          i_out(xm) = +n*gm/4*(v(z)-v(vmid)), i.e. ota3 sinks -I_LP/4 from
*          xm; outmirror adds the 2 uA quiescent sink and mirrors 1:4 to ilp.
*          xm must sit at vdd-0.35 V or lower (outmirror holds it one pMOS
*          Vsg below vdd)
*   en1..3, en1b..3b  unit k+1 on for en_k high, en_kb low (band_select)
*   vbn    not used: the nMOS loads are diode-fed, only their cascodes take vbnc
* Supply at tt: 23.4 uA per on unit (14 tail + 1.5 + 6.1 + 1.5), 93.6 uA at
* n=4; an off unit draws nothing but leakage (tens of nA at ff 85 C).
*
* Each unit is its own set of devices (four instances of ota3_unit, no m=), so
* mismatch acts per unit.  A unit: PU tail -> transmission gate -> common
* source cs -> bulk-driven pair (gate vgb): xmz (bulk z) into the nMOS diode
* dz, xmm (bulk vmid) into the nMOS diode dm.  xp = copy of dm (through the
* pMOS mirror pm) minus copy of dz.  The pair's drains sit at an nMOS Vgs
* (0.25-0.45 V), well below cs, since cs is only 0.1 V above vmid and xp sits
* at vmid: xp cannot take a pair drain directly.  The z-side well stays on z
* whatever the state of the transmission gate.

.subckt ota3_unit vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en enb

*** tail: 7 PU + 7 PUC = 14 uA (12 uA for the pair, 2 uA for xms).
* The cascode fits: PUC's drain may fall to vdd-0.35 V, cs is at
* vmid+0.1 V*vdd/1.2 V (0.63 V at 1.08 V): PUC stays 45 mV or more above
* its saturation voltage (least at ss 85 C).
xmt t1 vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=7
xmtc t2 vbpc t1 vdd sg13_lv_pmos w=14u l=0.5u ng=7
* transmission gate between the tail and cs, near the upper rail: t2 and cs
* sit at 0.63-0.8 V, so the pMOS has 0.6-0.8 V of gate drive even at 1.08 V
* and -20 C (drop 12-37 mV at 14 uA; w=8u keeps PUC saturated at ss 85 C;
* l=0.2u: at 0.13u its off-leakage biased the off units at ff 85 C enough to
* add 0.2 % HD2).  It is in series with a current source, so its
* on-resistance does not reach the signal.
xgp t2 enb cs vdd sg13_lv_pmos w=8u l=0.2u ng=2
xgn t2 en cs vss sg13_lv_nmos w=1u l=0.2u ng=1

*** bulk-driven pair, l=0.5u at the shared density 0.25 uA/um (source 0.1 V
* above its well): 24 um each, 6.1 uA each, gmb/Id about 4.3 /V at tt.
* Each device in its own n-well: xmz's well is z, xmm's well is vmid.
xmz dz vgb cs z sg13_lv_pmos w=24u l=0.5u ng=4
xmm dm vgb cs vmid sg13_lv_pmos w=24u l=0.5u ng=4
* HD2 trim: a third leg with its bulk on z (in xmz's well, drain to vss)
* takes about 1.8 uA of the tail, less as z rises, so the pair's share grows
* with v(z) and cancels the second-order term of the body effect
* (gm falls as the source-well forward bias shrinks): HD2 0.95 % -> 0.19 %
* (THD -51 dB) at 88 mV peak, 1.1 MHz, tt.  xp stays balanced (xmz and xmm
* match).
xms vss vgb cs z sg13_lv_pmos w=6u l=0.5u ng=2

*** nMOS loads: low-voltage cascode diodes.  Slice 0.5u x 1u per 1.5 uA:
* dense enough that Vgs(dz)+Vgs(dzc)-vbnc keeps dzc saturated up to
* ff -20 C (33 mV into triode at ff 85 C, make headroom; the extracted
* gm ratio there is still 1.003), small enough for a dz/dm pole near
* 400 MHz; l=1u for matching and 230 kOhm per 6 uA.  Cascode slice 1u x 0.5u: cascode gain about 22,
* and its source node stays fast (a 2u cascode added 0.5 deg at 2.2 MHz
* at 85 C).  Every copy is whole slices, so the ratios are exact.
xdz dz1 dz vss vss sg13_lv_nmos w=2u l=1u ng=4
xdzc dz vbnc dz1 vss sg13_lv_nmos w=4u l=0.5u ng=4
xdm dm1 dm vss vss sg13_lv_nmos w=2u l=1u ng=4
xdmc dm vbnc dm1 vss sg13_lv_nmos w=4u l=0.5u ng=4
* xp sink: copy of dz, 1:1
xn1 n1 dz vss vss sg13_lv_nmos w=2u l=1u ng=4
xn1c xp vbnc n1 vss sg13_lv_nmos w=4u l=0.5u ng=4
* dm copied 1:4 into the pMOS mirror (1.5 uA)
xn2 n2 dm vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xn2c pm vbnc n2 vss sg13_lv_nmos w=1u l=0.5u ng=1

*** pMOS mirror, low-voltage cascode diode pm: slice 0.5u x 0.3u per 1.5 uA
* (short: the pm pole stays near 200 MHz with six slices on it); cascode
* slice 2u x 0.5u, wide so its Vsg leaves the slice 0.2 V (vbpc = vbp-0.1 V)
xpm pm1 pm vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xpmc pm vbpc pm1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
* xp source: 4:1 copy of pm = copy of xmm's current
xpo po1 pm vdd vdd sg13_lv_pmos w=2u l=0.3u ng=4
xpoc xp vbpc po1 vdd sg13_lv_pmos w=8u l=0.5u ng=4

*** xm: quarter-scale copy of the same difference, 1.5 uA branch
* (1 pMOS slice of pm, 1 nMOS slice of dz): zero quiescent, both signs
xp2 p21 pm vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xp2c xm vbpc p21 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xn3 n3 dz vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xn3c xm vbnc n3 vss sg13_lv_nmos w=1u l=0.5u ng=1

*** phase lead: 41 fF from z into dm.  The bulk-driven devices and the
* mirrors delay xp by about 1.3 ns (0.5 deg at 1.1 MHz, 1.0 deg at 2.2 MHz
* at tt; 0.9-1.2 deg over corners); a current s*C*v(z) into dm leads by
* C/gm, which tracks the delay with temperature (both grow as gm falls).
* It sits inside the unit, so it acts only while the unit is on and scales
* with n (at ff 85 C the off units' leakage, 10-25 nA, still passes some:
* -0.5 deg at n=1).  MIM bottom plate (MINUS) on z, which carries C2 anyway.
xcl dm z cap_cmim w=5.2u l=5.2u

.ends ota3_unit

.subckt ota3 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en1 en2 en3 en1b en2b en3b
* unit 1: transmission gate tied on, so that all four units match
xu1 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm vdd vss ota3_unit
xu2 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en1 en1b ota3_unit
xu3 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en2 en2b ota3_unit
xu4 vdd vss vmid vgb vbp vbpc vbn vbnc z xp xm en3 en3b ota3_unit
.ends ota3
