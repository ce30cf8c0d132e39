*-------------------------------------------------------------------------------
* tones.spice  select sequence and tone bursts of thd and steps
*-------------------------------------------------------------------------------
* n steps 1 to 4 every tstate. In each state, from ton, a tone of peak amp
* at fa_k (the state's f0, set by tones.ctl) and one of peak amp3 at 3 fa_k,
* each ending after na_k whole cycles of f0.
.param tstate=12u ton=2u tlen=9.8u dft_at=6.4u dft_len=4u
.param fa1=1.1meg fa2=1.5meg fa3=1.9meg fa4=2.2meg
.param na1=10 na2=14 na3=18 na4=20
.csparam tstate={tstate}
.csparam tlen={tlen}
.csparam dft_at={dft_at}
.csparam dft_len={dft_len}
.csparam amp={amp}

*---- f0 search ----------------------------------------------------------------
* ibp as a voltage, 1 V/A
hbp   hbp  0    vmbp 1
* AC stimulus; off in the transient
isrc  vref  iin  dc 0 ac 1

*---- select levels ------------------------------------------------------------
* dc part for the AC runs, in series with the sequence; 1 ns edges into
* the fixture's buffers
vs1   s1   s1t  dc 0
vs0   s0   s0t  dc 0
vs1t  s1t  0    pwl(0 0 {2*tstate} 0 {2*tstate+1n} {vdd} 1 {vdd})
vs0t  s0t  0    pwl(0 0 {tstate} 0 {tstate+1n} {vdd} {2*tstate} {vdd} {2*tstate+1n} 0
+                   {3*tstate} 0 {3*tstate+1n} {vdd} 1 {vdd})

*---- tones --------------------------------------------------------------------
* Each tone ends after na_k whole cycles of f0, cancelled by an equal tone
* of opposite sign.
i1a  vref  iin  sin(0 {amp}   {fa1}   {0*tstate+ton})
i1b  vref  iin  sin(0 {-amp}  {fa1}   {0*tstate+ton+na1/fa1})
i1c  vref  iin  sin(0 {amp3}  {3*fa1} {0*tstate+ton})
i1d  vref  iin  sin(0 {-amp3} {3*fa1} {0*tstate+ton+na1/fa1})
i2a  vref  iin  sin(0 {amp}   {fa2}   {1*tstate+ton})
i2b  vref  iin  sin(0 {-amp}  {fa2}   {1*tstate+ton+na2/fa2})
i2c  vref  iin  sin(0 {amp3}  {3*fa2} {1*tstate+ton})
i2d  vref  iin  sin(0 {-amp3} {3*fa2} {1*tstate+ton+na2/fa2})
i3a  vref  iin  sin(0 {amp}   {fa3}   {2*tstate+ton})
i3b  vref  iin  sin(0 {-amp}  {fa3}   {2*tstate+ton+na3/fa3})
i3c  vref  iin  sin(0 {amp3}  {3*fa3} {2*tstate+ton})
i3d  vref  iin  sin(0 {-amp3} {3*fa3} {2*tstate+ton+na3/fa3})
i4a  vref  iin  sin(0 {amp}   {fa4}   {3*tstate+ton})
i4b  vref  iin  sin(0 {-amp}  {fa4}   {3*tstate+ton+na4/fa4})
i4c  vref  iin  sin(0 {amp3}  {3*fa4} {3*tstate+ton})
i4d  vref  iin  sin(0 {-amp3} {3*fa4} {3*tstate+ton+na4/fa4})
