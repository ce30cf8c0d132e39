*-------------------------------------------------------------------------------
* outmirror_alone.sp  the drawn output mirrors alone: gains at 1 MHz
*-------------------------------------------------------------------------------
* The real bias cell feeds the bias lines. zc and xm are pulled by ideal
* current sinks as the n conveyor and OTA3 pull them; the outputs go into
* the next stage's nMOS input mirrors, as in the benches' fixture.
.param vdd=1.2
.include ../cells/bias.spice

*---- supply and bias ----------------------------------------------------------
vdd   vdd    0      {vdd}
ib    vdd    ibias  10u
xb    vdd 0 ibias vmid vgb vbp vbpc vbn vbnc xq nq zq vgb srep srep bias
vxq   xq     0      {vdd/2}
vnq   nq     0      {vdd/2}
vzq   zq     0      {vdd/2}

*---- mirrors ------------------------------------------------------------------
xo    vdd 0 vbp vbpc vbn vbnc zc xm ibp ilp outmirror

*---- inputs -------------------------------------------------------------------
* zc: the n conveyor's 5 uA quiescent; xm: OTA3's push-pull, no quiescent
izc   zc     0      dc 5u  ac 1
ixm   xm     0      dc 0   ac 0

*---- next stage ---------------------------------------------------------------
vmbp  ibp    bpl    dc 0
xnbp  bpl    bpl    0  0   sg13_lv_nmos  w=2u  l=1u
vmlp  ilp    lpl    dc 0
xnlp  lpl    lpl    0  0   sg13_lv_nmos  w=4u  l=1u

*---- gains at 1 MHz -----------------------------------------------------------
.control
op
print i(vmbp) i(vmlp)
ac lin 1 1meg 1meg
let outmirror_gain_bp_1m = mag(i(vmbp))
print outmirror_gain_bp_1m
set gb = $&outmirror_gain_bp_1m
alter @izc[acmag] = 0
alter @ixm[acmag] = 1
ac lin 1 1meg 1meg
let outmirror_gain_lp_1m = mag(i(vmlp))/4
print outmirror_gain_lp_1m
let outmirror_gain_1m = $gb
print outmirror_gain_1m
let outmirror_gain_1m = outmirror_gain_lp_1m
print outmirror_gain_1m
* the run's CPU time
rusage time
.endc
.end
