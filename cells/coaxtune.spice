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
* C1 at X: the MIM is 2.79 pF at typical, with X's devices, R1's own
* capacitance and wiring beside it
* C2 at z: the MIM is 3.19 pF at typical, with OTA3's input (0.34 pF,
* extracted), the z wells, the conveyor's drains and wiring beside it
* Retuned when the tails' current rose a quarter (design notes 6.1,
* attempt 9): C1 down 2% and C2 up 17% for f0(1) = 1.10 MHz and
* Q(1) = 1.2 at tt, the design point, with OTA3 extracted.
xc1  x  vss       cap_cmim  w=43.06u l=43.06u
xc2  z  vss       cap_cmim  w=46.05u l=46.05u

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
