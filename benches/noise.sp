Ankaline noise figure estimate from linear section equivalents
* ============================================================================
* noise.sp
* Noise figure estimate of the filter at 400 MHz
* ============================================================================

* ---------------------------------------------------------------- design values
* These follow the design: path capacitors, T-section values, bias
* resistors, switch sizes, and the phase width at half swing and the
* two-port delay from the phases bench at typical. ron1 and ron2 are
* overwritten with the block run's values before the noise analysis.
.param z0       = 100
.param c1       = 91e-12
.param c2       = 45e-12
.param ct       = 3.98e-12
.param lt       = 39.8e-9
.param rcoil    = 1.0
.param rbias    = 20e3
.param w1       = 150
.param nf1      = 15
.param w2       = 75
.param nf2      = 8
.param lsw      = 0.15
.param width    = 0.53e-9
.param delay    = 253e-12
.param ron1     = 5
.param ron2     = 10

* ---------------------------------------------------------------- filter constants
.param r0       = 50
.param paths    = 4
.param f0       = 400e6
.param dstep    = 10e-3

* ---------------------------------------------------------------- section equivalents
* Each N-path section is its switch in series with a parallel tank of
* N C / 2 at f0. The staircase on the path capacitors drives its harmonics
* (kN +- 1) f0 through the switches into the terminations, which costs
* 1/sinc^2(pi/N) - 1 (0.234 for four paths) of that loop's conductance:
* the shunt rp. The terminations are taken as resistive at the harmonics,
* R0 || R0 at a port and Z0^2/R0 on either side of the two-port section.
.param angle    = {3.141592653589793/paths}
.param sinc2    = {(sin(angle)/angle)**2}
.param fold     = {(1 - sinc2)/sinc2}
.param ceq1     = {paths*c1/2}
.param leq1     = {1/((2*3.141592653589793*f0)**2*ceq1)}
.param rp1      = {(r0/2 + ron1)/fold}
.param ceq2     = {paths*c2/2}
.param leq2     = {1/((2*3.141592653589793*f0)**2*ceq2)}
.param rp2      = {(z0*z0/r0 + ron2)/2/fold}

* values for .control and the post command
.csparam cs_r0      = {r0}
.csparam cs_z0      = {z0}
.csparam cs_paths   = {paths}
.csparam cs_f0      = {f0}
.csparam cs_c1      = {c1}
.csparam cs_c2      = {c2}
.csparam cs_ct      = {ct}
.csparam cs_lt      = {lt}
.csparam cs_rcoil   = {rcoil}
.csparam cs_rbias   = {rbias}
.csparam cs_dstep   = {dstep}
.csparam cs_width   = {width}
.csparam cs_delay   = {delay}

* ---------------------------------------------------------------- switch resistance
* Gate at the supply, source and drain near 0 V, as in either section.
vgate  gate 0 {vdd}
vstep  step 0 0
vsense1 step d1 0
vsense2 step d2 0
xsw1 d1 gate 0 0 sky130_fd_pr__nfet_01v8 L={lsw} W={w1} nf={nf1}
+ ad={floor((nf1+1)/2)*w1/nf1*0.29} as={floor((nf1+2)/2)*w1/nf1*0.29}
+ pd={2*floor((nf1+1)/2)*(w1/nf1+0.29)} ps={2*floor((nf1+2)/2)*(w1/nf1+0.29)}
+ nrd={0.29/w1} nrs={0.29/w1} sa=0 sb=0 sd=0 mult=1
xsw2 d2 gate 0 0 sky130_fd_pr__nfet_01v8 L={lsw} W={w2} nf={nf2}
+ ad={floor((nf2+1)/2)*w2/nf2*0.29} as={floor((nf2+2)/2)*w2/nf2*0.29}
+ pd={2*floor((nf2+1)/2)*(w2/nf2+0.29)} ps={2*floor((nf2+2)/2)*(w2/nf2+0.29)}
+ nrd={0.29/w2} nrs={0.29/w2} sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------- linear equivalent
* The load is noiseless: its noise belongs to the next stage.
vsig   src 0 dc 0 ac 1
rsrc   src rf_in {r0}
rload  rf_out 0 {r0} noisy=0

* input one-port section
rsw1   rf_in x1 {ron1}
cx1    x1 0 {ceq1}
lx1    x1 0 {leq1}
rp1    x1 0 {rp1}

* input T-section
ct1    rf_in t1 {ct}
lt1    t1 t1c {lt}
rc1    t1c 0 {rcoil}
ct2    t1 a {ct}
rba    a 0 {rbias}

* two-port section
rsw2a  a m {ron2}
rsw2b  m b {ron2}
cm     m 0 {ceq2}
lm     m 0 {leq2}
rp2    m 0 {rp2}

* output T-section
rbb    b 0 {rbias}
ct3    b t2 {ct}
lt2    t2 t2c {lt}
rc2    t2c 0 {rcoil}
ct4    t2 rf_out {ct}

* output one-port section
rsw3   rf_out x3 {ron1}
cx3    x3 0 {ceq1}
lx3    x3 0 {leq1}
rp3    x3 0 {rp1}

* ---------------------------------------------------------------- run
* The post command (ankaline_meas.noise) reads noise_inputs.txt and adds the
* four-path folding excess, from a periodic time-domain analysis of the same
* ladder with ideal switches of these resistances, width and delay. The
* slow corners' narrower phases would lower the loss, so the typical width
* keeps their estimate on the high side.
.control
set num_threads=1
* KLU gives wrong .noise results; Sparse 1.3 is used for every analysis here.
option sparse

echo "noise: estimate from .noise of the linear section equivalents at 400 MHz plus the four-path folding excess, since ngspice has no periodic noise analysis"

* switch resistance from a +-5 mV step about 0 V
save vsense1#branch vsense2#branch
let step_low = -cs_dstep/2
let step_high = cs_dstep/2
dc vstep $&step_low $&step_high $&cs_dstep
let ron_oneport = cs_dstep/(vsense1#branch[1] - vsense1#branch[0])
let ron_twoport = cs_dstep/(vsense2#branch[1] - vsense2#branch[0])
set ron_oneport = "$&ron_oneport"
set ron_twoport = "$&ron_twoport"

alterparam ron1 = $ron_oneport
alterparam ron2 = $ron_twoport
reset

* noise of the linear equivalent at f0; the source's share is taken at the
* 290 K of the noise figure's definition, every other element at the corner
noise v(rf_out) vsig lin 1 $&cs_f0 $&cs_f0 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let source = onoise_rsrc^2
let others = onoise_spectrum^2 - source
let kelvin = source/(gain^2*4*1.380649e-23*cs_r0)
let nf_lti = 10*log10(1 + others/(gain^2*4*1.380649e-23*290*cs_r0))

* every lossy element must show its own noise; a missing vector counts as silent
let listed = 0
let heard = 0
foreach element rp1 rp2 rp3 rsw1 rsw2a rsw2b rsw3 rc1 rc2 rba rbb
  let listed = listed + 1
  let contribution = 0
  let contribution = onoise_$element
  if contribution > 0
    let heard = heard + 1
  else
    echo "noise: error: $element makes no noise in .noise"
  end
end

if heard = listed
  echo "ron_oneport_ohm = $ron_oneport"
  echo "ron_twoport_ohm = $ron_twoport"
  echo "nf_lti_db = $&nf_lti"
  echo "ron_oneport_ohm = $ron_oneport" > noise_inputs.txt
  echo "ron_twoport_ohm = $ron_twoport" >> noise_inputs.txt
  echo "nf_lti_db = $&nf_lti" >> noise_inputs.txt
  echo "kelvin = $&kelvin" >> noise_inputs.txt
  echo "r0 = $&cs_r0" >> noise_inputs.txt
  echo "z0 = $&cs_z0" >> noise_inputs.txt
  echo "paths = $&cs_paths" >> noise_inputs.txt
  echo "f0 = $&cs_f0" >> noise_inputs.txt
  echo "c1 = $&cs_c1" >> noise_inputs.txt
  echo "c2 = $&cs_c2" >> noise_inputs.txt
  echo "ct = $&cs_ct" >> noise_inputs.txt
  echo "lt = $&cs_lt" >> noise_inputs.txt
  echo "rcoil = $&cs_rcoil" >> noise_inputs.txt
  echo "rbias = $&cs_rbias" >> noise_inputs.txt
  echo "width = $&cs_width" >> noise_inputs.txt
  echo "delay = $&cs_delay" >> noise_inputs.txt
end
.endc
.end
