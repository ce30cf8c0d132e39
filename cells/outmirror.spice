* outmirror: low-voltage cascode output mirrors.  IHP SG13G2, sg13_lv
* devices, 1.08 to 1.32 V.
*
* Ports: vdd vss vbp vbpc vbn vbnc zc xm ibp ilp
*   zc   the n conveyor sinks I_Q,bp + In (about 4 uA + signal) from zc;
*        zc sits one pMOS Vsg below vdd (0.74 V at tt, 0.55 V at 1.08 V ss)
*   ibp  = current sunk from zc (1:1), sourced into the next stage's nMOS
*        input mirror
*   xm   ota3's quarter-scale lowpass output (push-pull, zero quiescent);
*        a 2 uA NU sink here gives the quiescent: the diode carries
*        2 uA - i_out(xm) = 2 uA - I_LP/4, held near vdd-0.46 V
*   ilp  = 4 x the xm diode current = 8 uA - I_LP (I_LP = n*gm*(v(z)-vmid)),
*        sourced into the next stage's nMOS input mirror
*   vbp  not used: the mirrors are diode-fed, vbpc sets their cascodes
* Supply at tt: 4 (zc) + 4 (ibp) + 2 (xm) + 8 (ilp) = 18 uA.
* Output resistance 60-115 MOhm over corners; the output current stays within
* 1 % up to vdd-0.25 V at tt (vdd-0.23 to vdd-0.27 V over corners, tightest
* at 85 C); zc -> ibp gain 1.001-1.005, -0.3 deg at 1 MHz and -0.9 deg at
* 3 MHz; xm -> ilp gain 3.99-4.01, -0.6 deg at 1 MHz, -2 deg at 3 MHz.
*
* pMOS slice: main w=2u l=0.5u per 2 uA (l short: mirror pole near 150 MHz);
* cascode w=3u l=0.5u per 2 uA.  The cascode is wide so that its Vsg leaves
* the main device about 0.2 V (vbpc = vbp - 0.1 V from bias): saturated main,
* and 0.25 V total drop at the output.

.subckt outmirror vdd vss vbp vbpc vbn vbnc zc xm ibp ilp

*** zc -> ibp, 1:1 (one main slice at 4 uA each)
* Small gates: the zc node's capacitance times the diode's nonlinear Vsg
* adds second harmonic to ibp (four slices of l=1u each made it 13 nA at n=4,
* ff 85 C, against 4 nA now)
xp1 a1 zc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xp1c zc vbpc a1 vdd sg13_lv_pmos w=6u l=0.5u ng=2
xp2 a2 zc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xp2c ibp vbpc a2 vdd sg13_lv_pmos w=6u l=0.5u ng=2

*** xm quiescent sink: NU + NUC, 2 uA, so both signs of I_LP pass
xn1 s1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
xn1c xm vbnc s1 vss sg13_lv_nmos w=1u l=0.5u ng=1

*** xm -> ilp, 1:4 (1 slice to 4 slices)
xp3 a3 xm vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xp3c xm vbpc a3 vdd sg13_lv_pmos w=3u l=0.5u ng=1
xp4 a4 xm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp4c ilp vbpc a4 vdd sg13_lv_pmos w=12u l=0.5u ng=4

.ends outmirror
