Ankaline ladder with ideal switches, one tone
* ============================================================================
* ladder_ideal.sp
* Ideal-switch ladder transient behind the harmonic model
* ============================================================================

* ---------------------------------------------------------------- values
.param r0       = 50
.param f0       = 400e6
.param c1       = 91e-12
.param c2       = 45e-12
.param ct       = 3.98e-12
.param lt       = 39.8e-9
.param rcoil    = 1.0
.param rbias    = 20e3
.param ron1     = 5
.param ron2     = 10
.param width    = 0.51e-9
.param delay    = 0
.param edge     = 50e-12
.param ftone    = 401e6
.param amp      = 20e-3
.param settle   = 1e-6
.param window   = 1e-6
.param maxstep  = 5e-12

* ---------------------------------------------------------------- phases
* Each switch flips at half swing, so a phase's width at half swing is its
* switch's on-time. A period is added to every start to keep it positive.
.param period   = {1/f0}
.param flat     = {width - edge}
.param lead     = {period - edge/2}
vph0  ph0  0 pulse(0 1.8 {lead}                       {edge} {edge} {flat} {period})
vph1  ph1  0 pulse(0 1.8 {lead + period/4}            {edge} {edge} {flat} {period})
vph2  ph2  0 pulse(0 1.8 {lead + period/2}            {edge} {edge} {flat} {period})
vph3  ph3  0 pulse(0 1.8 {lead + 3*period/4}          {edge} {edge} {flat} {period})
vtw0  tw0  0 pulse(0 1.8 {lead + delay}               {edge} {edge} {flat} {period})
vtw1  tw1  0 pulse(0 1.8 {lead + delay + period/4}    {edge} {edge} {flat} {period})
vtw2  tw2  0 pulse(0 1.8 {lead + delay + period/2}    {edge} {edge} {flat} {period})
vtw3  tw3  0 pulse(0 1.8 {lead + delay + 3*period/4}  {edge} {edge} {flat} {period})

.model shunt_switch   sw vt=0.9 vh=0 ron={ron1} roff=1e9
.model twoport_switch sw vt=0.9 vh=0 ron={ron2} roff=1e9

* ---------------------------------------------------------------- source and load
vsrc   src    0  sin(0 {amp} {ftone})
rsrc   src    rf_in  {r0}
rload  rf_out 0      {r0}

* ---------------------------------------------------------------- input shunt section
sin0   rf_in  pin0  ph0 0 shunt_switch
sin1   rf_in  pin1  ph1 0 shunt_switch
sin2   rf_in  pin2  ph2 0 shunt_switch
sin3   rf_in  pin3  ph3 0 shunt_switch
cin0   pin0   0     {c1}
cin1   pin1   0     {c1}
cin2   pin2   0     {c1}
cin3   pin3   0     {c1}

* ---------------------------------------------------------------- input T-section
ct1    rf_in  t1    {ct}
lt1    t1     t1c   {lt}
rc1    t1c    0     {rcoil}
ct2    t1     a     {ct}
rba    a      0     {rbias}

* ---------------------------------------------------------------- two-port section
sma0   a      m0    tw0 0 twoport_switch
sma1   a      m1    tw1 0 twoport_switch
sma2   a      m2    tw2 0 twoport_switch
sma3   a      m3    tw3 0 twoport_switch
cm0    m0     0     {c2}
cm1    m1     0     {c2}
cm2    m2     0     {c2}
cm3    m3     0     {c2}
smb0   m0     b     tw0 0 twoport_switch
smb1   m1     b     tw1 0 twoport_switch
smb2   m2     b     tw2 0 twoport_switch
smb3   m3     b     tw3 0 twoport_switch

* ---------------------------------------------------------------- output T-section
rbb    b      0     {rbias}
ct3    b      t2    {ct}
lt2    t2     t2c   {lt}
rc2    t2c    0     {rcoil}
ct4    t2     rf_out {ct}

* ---------------------------------------------------------------- output shunt section
sout0  rf_out pout0 ph0 0 shunt_switch
sout1  rf_out pout1 ph1 0 shunt_switch
sout2  rf_out pout2 ph2 0 shunt_switch
sout3  rf_out pout3 ph3 0 shunt_switch
cout0  pout0  0     {c1}
cout1  pout1  0     {c1}
cout2  pout2  0     {c1}
cout3  pout3  0     {c1}

* ---------------------------------------------------------------- run
* The simulator's own points are written, not a resampled grid, so that the
* tone can be read with an exact Fourier integral. The run spans a few steps
* beyond the window at each end for the cut at settle and settle + window.
.csparam cs_stop  = {settle + window + 10*maxstep}
.csparam cs_start = {settle - 10*maxstep}
.csparam cs_step  = {maxstep}
.control
set num_threads=1
save v(src) v(rf_out)
tran $&cs_step $&cs_stop $&cs_start $&cs_step
set wr_singlescale
set wr_vecnames
wrdata ladder_ideal.txt v(src) v(rf_out)
.endc
.end
