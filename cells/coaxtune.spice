* Coaxtune top level: the band-select current-mode bandpass biquad.
* Not a leaf cell: decks include this file; signoff supplies the leaf cells.
*
*   mixer 50k||1p -> iin = p [p conveyor] -> X --R1-- n [n conveyor] -> z -> OTA3
*   X: C1 to vss, OTA3's x+ back in; z: C2 to vss; zc -> ibp, x- -> ilp
*   I_BP/I_in = s C2 / (R1 C1 C2 s^2 + C2 s + n gmb)
*   w0 = sqrt(n gmb / (R1 C1 C2)),  Q = sqrt(n gmb R1 C1 / C2)
*
* coaxtune_core brings each local amplifier loop out on a pair of pins, which
* coaxtune joins on one net; the stab bench instantiates coaxtune_core and
* cuts each pair with a probe:
*   p conveyor: iin (its output stage and the source) | pb (its input's well)
*   n conveyor: n (its output stage and R1)            | nb (its input's well)
*   bias replica: vga (amplifier output)              | vgb (replica gate, all BD gates)
.include band_select.spice
.include bias.spice
.include cdu.spice
.include ota3.spice
.include outmirror.spice

.subckt coaxtune vdd vss ibias iin nsel1 nsel0 ibp ilp
xcore vdd vss ibias iin nsel1 nsel0 ibp ilp iin n n vgb vgb coaxtune_core
.ends coaxtune

.subckt coaxtune_core vdd vss ibias iin nsel1 nsel0 ibp ilp pb n nb vga vgb
xsel vdd vss nsel1 nsel0 en1 en2 en3 en1b en2b en3b band_select
xbias vdd vss ibias vmid vgb vbp vbpc vbn vbnc x n z vga srep srep bias
xcdu vdd vss vmid vgb vbp vbpc vbn vbnc iin x n z zc pb nb cdu
xota vdd vss vmid vgb vbp vbpc vbn vbnc z x xm en1 en2 en3 en1b en2b en3b ota3
xom vdd vss vbp vbpc vbn vbnc zc xm ibp ilp outmirror

* R1: 60 kOhm rppd (260 Ohm/sq typical: 233 squares of 1 um), X to n.
* Large R1 eases the n conveyor's Zin budget (5% of R1 up to 3 f0max).
xr1 x n vss rppd w=1u l=233.3u b=0
* C1 at X: 3.0 pF in all; the cap_cmim is 2.85 pF (43.5 um square at
* 1.5 fF/um^2), the rest is X's devices, R1's own capacitance and wiring.
* C2 at z: 2.93 pF in all; the cap_cmim is 2.73 pF (42.6 um square), the
* rest is the four units' z wells and lead caps, the conveyor's drains and
* wiring. From the first whole-filter AC at tt (f0(1) 1.055 MHz, Q(1) 1.11
* with 2.9 pF and 3.3 pF): C1 C2 down 8% for f0(1) = 1.10 MHz, C1/C2 up 17%
* for Q(1) = 1.2, the design point.
xc1 x vss cap_cmim w=43.5u l=43.5u
xc2 z vss cap_cmim w=42.6u l=42.6u

* Estimated wire and well loads of the top nets until the blocks are drawn.
* z: four n-wells of the z-side BD devices (about 18 fF each from the
* kit's n-well diode, 0.07 fF/um^2 and 0.47 fF/um) and 30 fF of wire.
cwz z vss 100f
* X and n: 30 fF of wire each; iin: the pin's wire and pad-side routing.
cwx x vss 30f
cwn n vss 30f
cwi iin vss 50f
.ends coaxtune_core
