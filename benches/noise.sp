Ankaline noise figure estimate from the linear equivalent at the calibrated code
* ============================================================================
* noise.sp
* Noise figure estimate of the filter at 400 MHz
* ============================================================================

* The equivalent is written in by python/ankaline_meas/noise.py from the
* model's parameter file at the corner: coil, bank at the calibrated code,
* node loads, path capacitors, switch resistance at the conductance peak, and
* harmonic-loss shunts fitted to the model's loss at that code. The header
* sets the corner's temperature.
.include {header}

* ---------------------------------------------------------------- linear equivalent
* The source sits at 290 K through dtemp, since ngspice adds the nominal
* 27 C to a resistor's own temp. The load is noiseless because its noise
* belongs to the next stage.
* {equivalent}

* ---------------------------------------------------------------- run
.control
set num_threads=1
* KLU gives wrong .noise results
option sparse

noise v(rf_out) vsig lin 1 {f0} {f0} 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let loss = -20*log10(2*gain)
let nf = 10*log10(onoise_spectrum^2/onoise_rsrc^2)

* every lossy element must show its own noise; a missing vector counts as silent
let listed = 0
let heard = 0
foreach element {resistors}
  let listed = listed + 1
  let contribution = 0
  let contribution = onoise_$element
  if contribution > 0
    let heard = heard + 1
  else
    echo "noise: $element makes no noise in .noise"
  end
end

if heard = listed
  echo "nf_lti_db = $&nf" > noise_equivalent.txt
  echo "ladder_loss_db = $&loss" >> noise_equivalent.txt
end
.endc
.end
