*-------------------------------------------------------------------------------
* coaxtune.spice  top level: band-select current-mode bandpass biquad
*-------------------------------------------------------------------------------
* Not a leaf cell: decks include this file; signoff supplies the leaf cells.
.include band_select.spice
.include bias.spice
.include cdu.spice
.include ota3.spice
.include outmirror.spice

*---- coaxtune -----------------------------------------------------------------
* loop pin pairs joined (blocks.md)
.subckt coaxtune vdd vss ibias iin nsel1 nsel0 ibp ilp
xcore  vdd  vss  ibias iin nsel1 nsel0 ibp ilp iin n n vgb vgb coaxtune_core
.ends coaxtune

*---- coaxtune_core ------------------------------------------------------------
* local loops brought out for the stab bench
.subckt coaxtune_core vdd vss ibias iin nsel1 nsel0 ibp ilp pb n nb vga vgb
xsel   vdd vss nsel1 nsel0 en1 en2 en3 en1b en2b en3b band_select
xbias  vdd vss ibias vmid vgb vbp vbpc vbn vbnc x n z vga srep srep bias
xcdu   vdd vss vmid vgb vbp vbpc vbn vbnc iin x n z zc pb nb cdu
xota   vdd vss vmid vgb vbp vbpc vbn vbnc z x xm en1 en2 en3 en1b en2b en3b ota3
xom    vdd vss vbp vbpc vbn vbnc zc xm ibp ilp outmirror

*---- R1, C1, C2 ---------------------------------------------------------------
* R1, X to n: 60 kOhm at typical, 233 squares of 1 um
* large R1 eases the n conveyor's Zin budget
xr1  x  n    vss  rppd      w=1u     l=233.3u  b=0
* C1 at X: the MIM is 2.65 pF at typical, with X's devices, R1's own
* capacitance and the drawn blocks' wiring beside it (about 2.9 pF in all)
* C2 at z: the MIM is 2.96 pF at typical, with OTA3's input and wiring
* (0.56 pF, extracted), the z wells and the conveyor's drains (about
* 3.7 pF in all)
* Retuned with the three blocks drawn (design notes 11.5): both totals
* down 5% for f0(1) = 1.10 MHz and Q(1) = 1.2 at tt, the design point.
xc1  x  vss       cap_cmim  w=41.97u l=41.97u
xc2  z  vss       cap_cmim  w=44.34u l=44.34u

*---- estimated loads of the top nets ------------------------------------------
* n-well junctions of the drawn blocks, from the drawn wells' area and
* perimeter with the kit's n-well diode at 0.6 V reverse (design notes 11.4),
* since Magic's extraction on this kit carries none
* z: OTA3's eight z wells (163 fF) and 30 fF of wire between the blocks
cwz  z    vss  193f
* the conveyors' input wells, pb and nb
cwpb pb   vss  36f
cwnb nb   vss  44f
* vmid: OTA3's eight wells and the conveyors' four
cwm  vmid vss  216f
* wire between the blocks: X and n 30 fF each
cwx  x    vss  30f
cwn  n    vss  30f
* iin: the pin's wire and pad-side routing
cwi  iin  vss  50f
.ends coaxtune_core
