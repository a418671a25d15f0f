Ankaline twoport: loss of the four-path two-port between 200 ohm terminations
* ============================================================================
* twoport.sp
* Loss of the two-port core at 401 MHz
* ============================================================================

* ---------------------------------------------------------------- settings
* 20 mV peak open circuit at 401 MHz, so that no tone sits on a multiple of
* the clock. The window is 1 us, a whole number of periods of the tone and
* of the clock, and starts after about eight of the section's time
* constants (4 x 100 ohm x 45 pF).
.param amp    = 20m
.param tone   = 401e6
.param start  = 150n
.param window = 1u
.csparam amp    = {amp}
.csparam tone   = {tone}
.csparam start  = {start}
.csparam window = {window}

* ---------------------------------------------------------------- supply and phases
* Four 25% phases at 400 MHz, as the divider makes them from 800 MHz, with
* 50 ps edges through 50 ohm and 75 ps between neighbours at half supply
vvdd vdd 0 {vdd}
vph0 phs0 0 pulse(0 {vdd} 0      50p 50p 500p 2.5n)
vph1 phs1 0 pulse(0 {vdd} 625p   50p 50p 500p 2.5n)
vph2 phs2 0 pulse(0 {vdd} 1250p  50p 50p 500p 2.5n)
vph3 phs3 0 pulse(0 {vdd} 1875p  50p 50p 500p 2.5n)
rph0 phs0 ph0 50
rph1 phs1 ph1 50
rph2 phs2 ph2 50
rph3 phs3 ph3 50

* ---------------------------------------------------------------- terminations
* The section's design terminations, 200 ohm on each side
vtone src 0 dc 0 sin(0 {amp} {tone})
rsource src a 200
rload b 0 200

xdut a b ph0 ph1 ph2 ph3 vdd 0 twoport

* ---------------------------------------------------------------- reference dividers
* The same source into 200 ohm, and into 100 ohm: 0 dB and 3.52 dB by the
* loss formula below, which the deck checks before printing
rmatched src matched 200
rmatched_load matched 0 200
rhalf src half 200
rhalf_load half 0 100

* ---------------------------------------------------------------- run
.control
set num_threads=1
save v(src) v(b) v(matched) v(half)
tran 20p 1.15u 0 20p

* Fourier component of each node at the tone through the simulator's own
* points (trapezoid, at most 0.05 rad a step), so no resampling grid aliases
* the switching products onto the tone
let stop = start + window
let points = length(time)
let inside = (time[1,points-1] gt start) * (time[1,points-1] le stop)
let step = (time[1,points-1] - time[0,points-2]) * inside
let phase = 2 * pi * tone * time
let missing = 0
let last = time[points-1]
if last lt stop
  echo "twoport: the run stops at $&last s, short of the window"
  let missing = 1
end
foreach node src b matched half
  let product = v({$node}) * cos(phase)
  let real_part = mean(0.5 * (product[1,points-1] + product[0,points-2]) * step) * (points - 1) * 2 / window
  let product = v({$node}) * sin(phase)
  let imaginary_part = mean(0.5 * (product[1,points-1] + product[0,points-2]) * step) * (points - 1) * 2 / window
  let amplitude_{$node} = sqrt(real_part^2 + imaginary_part^2)
end

* Loss against the available source voltage, half the open-circuit one
foreach node b matched half
  let loss_{$node} = db(amplitude_src / (2 * amplitude_{$node}))
end
let source_error = abs(amplitude_src / amp - 1)
if source_error gt 1e-3
  echo "twoport: the source reads $&amplitude_src V against $&amp V"
  let missing = 1
end
if abs(loss_matched) gt 0.01 or abs(loss_half - 3.5218) gt 0.01
  echo "twoport: reference dividers read $&loss_matched dB and $&loss_half dB"
  let missing = 1
end
let time_points = points
if missing = 0
  echo "twoport_loss_db = $&loss_b"
  echo "time_points = $&time_points"
end
.endc

.end
