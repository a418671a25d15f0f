Ankaline T-section loss between 50 and 200 ohm over its codes, corner crossings
* ============================================================================
* tsection_ac.sp
* T-section loss at the crossings, under signoff
* ============================================================================

* A copy of the T-section block bench without its own models, temperature
* and supply, which signoff supplies at each corner. The code bits follow
* the supply here, where the block bench holds them at 1.8 V.
.include ../spice/tsection.spice

* ---------------------------------------------------------------- supply and code
vvdd   vdd    0   {vdd}
vcode0 code0  0   0
vcode1 code1  0   0
vcode2 code2  0   0
vcode3 code3  0   0
vcode4 code4  0   0

* ---------------------------------------------------------------- drawn T-section
* With a 1 V source the loss against the available power is -20 log |v(inner)|,
* because 4 x 50 ohm / 200 ohm is 1.
vsrc   src    0   dc 0 ac 1
rsrc   src    outer  50
xt     outer  inner  mid code0 code1 code2 code3 code4 vdd 0 tsection
rload  inner  0      200

* ---------------------------------------------------------------- ideal capacitors, same coil
vref   ref    0   dc 0 ac 1
rref   ref    outer_ideal  50
cout   outer_ideal  mid_ideal    3.98p
xcoil  mid_ideal    0            coil
cin    inner_ideal  mid_ideal    3.98p
rlref  inner_ideal  0            200

* ---------------------------------------------------------------- run
.csparam cs_vdd = {vdd}
.control
set num_threads=1
* Results pass between plots as strings, because each ac run opens a new plot.
let supply = cs_vdd
set supply_now = "$&supply"
let best = 1e3
let ideal = 0
let best_code = -1
let code = 0
while code < 32
  let bit0 = $supply_now*(code - 2*floor(code/2))
  let bit1 = $supply_now*(floor(code/2) - 2*floor(code/4))
  let bit2 = $supply_now*(floor(code/4) - 2*floor(code/8))
  let bit3 = $supply_now*(floor(code/8) - 2*floor(code/16))
  let bit4 = $supply_now*(floor(code/16) - 2*floor(code/32))
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  alter vcode3 dc = bit3
  alter vcode4 dc = bit4
  ac lin 1 400e6 400e6
  let loss = -20*log10(mag(v(inner)))
  let reference = -20*log10(mag(v(inner_ideal)))
  set now = "$&loss"
  set ideal_now = "$&reference"
  setplot const
  destroy all
  if $now < best
    let best = $now
    let best_code = code
    let ideal = $ideal_now
  end
  let code = code + 1
end
if best_code < 0
  echo "tsection_ac: error: no code gave a loss"
  quit 1
end
echo "best_code = $&best_code"
echo "loss_db = $&best"
echo "ideal_capacitor_loss_db = $&ideal"
.endc
.end
