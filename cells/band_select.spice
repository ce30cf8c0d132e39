* band_select: 2-bit select to thermometer enables for OTA3's switched units.
* Hand-written netlist of kit standard cells (sg13g2_stdcell), so the select
* pins act through real CMOS logic at transistor level.
*   n = 1 + 2*nsel1 + nsel0
*   en1 = nsel1 | nsel0   (unit 2 on for n >= 2)
*   en2 = nsel1           (unit 3 on for n >= 3)
*   en3 = nsel1 & nsel0   (unit 4 on for n = 4)
* Each complement comes from the first gate and each true output from an
* inverter after it, so en_k and en_kb are one gate delay apart and a unit's
* transmission gate is never driven half on for long. Static CMOS: no static
* current once the pins settle. Each output drives one unit's transmission
* gate (about 20 fF of gate); the pins are static, so 1x cells suffice.
.subckt band_select vdd vss nsel1 nsel0 en1 en2 en3 en1b en2b en3b
* sg13g2_nor2_1 Y A B VDD VSS: en1b = !(nsel1 | nsel0)
xg1b en1b nsel1 nsel0 vdd vss sg13g2_nor2_1
xg1 en1 en1b vdd vss sg13g2_inv_1
* en2b = !nsel1
xg2b en2b nsel1 vdd vss sg13g2_inv_1
xg2 en2 en2b vdd vss sg13g2_inv_1
* sg13g2_nand2_1 Y A B VDD VSS: en3b = !(nsel1 & nsel0)
xg3b en3b nsel1 nsel0 vdd vss sg13g2_nand2_1
xg3 en3 en3b vdd vss sg13g2_inv_1
.ends band_select
