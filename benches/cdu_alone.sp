*-------------------------------------------------------------------------------
* cdu_alone.sp  the drawn conveyors alone: current gains at 1 MHz
*-------------------------------------------------------------------------------
* The real bias cell feeds the bias lines. x and z sit on ideal copies of
* vmid, as the loops hold them; zc sits one pMOS Vsg below vdd, as the
* output mirror holds it. Each input takes a Norton source about vmid.
.param vdd=1.2
.include ../cells/bias.spice

*---- supply and bias ----------------------------------------------------------
vdd   vdd    0      {vdd}
ib    vdd    ibias  10u
xb    vdd 0 ibias vmid vgb vbp vbpc vbn vbnc xq nq zq vgb srep srep bias

*---- conveyors ----------------------------------------------------------------
xc    vdd 0 vmid vgb vbp vbpc vbn vbnc p x n z zc p n cdu
* the input wells' junctions, as the top level's cwpb, cwnb and cwm
cwpb  p      0      36f
cwnb  n      0      44f
cwm   vmid   0      216f

*---- inputs -------------------------------------------------------------------
* 50 kOhm Norton sources to an ideal vmid, an ammeter at each pin
evm   vm     0      vmid  0  1
isp   vm     pl     dc 0  ac 1
rsp   pl     vm     50k
vmp   pl     p      0
isn   vm     nl     dc 0  ac 0
rsn   nl     vm     50k
vmn   nl     n      0

*---- outputs ------------------------------------------------------------------
vmx   x      xq     dc 0  ac 0
exq   xq     0      vmid  0  1
vmz   z      zq     dc 0  ac 0
ezq   zq     0      vmid  0  1
vmzc  zcl    zc     0
vzc   zcl    0      {vdd-0.45}

*---- gains at 1 MHz -----------------------------------------------------------
* gain_p = -i_out(x)/i(p), gain_n = -i_out(z)/i(n): 1 is ideal
.control
op
ac lin 1 1meg 1meg
let cdu_gain_p_1m = mag(-i(vmx)/i(vmp))
print cdu_gain_p_1m
set gp = $&cdu_gain_p_1m
alter @isp[acmag] = 0
alter @isn[acmag] = 1
ac lin 1 1meg 1meg
let cdu_gain_n_1m = mag(-i(vmz)/i(vmn))
print cdu_gain_n_1m
let cdu_gain_1m = $gp
print cdu_gain_1m
let cdu_gain_1m = cdu_gain_n_1m
print cdu_gain_1m
* the run's CPU time
rusage time
.endc
.end
