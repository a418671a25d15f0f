Ankaline StrongARM input offset, corner crossings
* ============================================================================
* strongarm_offset.sp
* Comparator offset at the crossings, under signoff
* ============================================================================

* A copy of the StrongARM block bench without its own models, temperature,
* seed and mismatch switch, which signoff supplies at each corner.

* ---------------------------------------------------------------- settings
.param common   = 0.4
.param span     = 16e-3
.param cycles   = 64
.param period   = 40e-9
.param ramp     = {cycles*period}

* ---------------------------------------------------------------- supply and inputs
* The difference ramps up from -span to +span and back. The clock rises at
* 10 ns into each period, so the decisions fall on known ramp values.
vvdd   vdd   0   {vdd}
vclk   clk   0   pulse(0 {vdd} 10n 50p 50p {period/2 - 50p} {period})
vswap  swap  0   0
vdiff  diff  0   pwl(0 {-span} {ramp} {span} {2*ramp} {-span})
binp   inp   0   v = {common} + v(diff)/2
binn   inn   0   v = {common} - v(diff)/2

xcmp   inp inn clk swap out vdd 0 strongarm

* ---------------------------------------------------------------- run
.csparam cs_ramp   = {ramp}
.csparam cs_stop   = {2*ramp}
.csparam cs_span   = {span}
.csparam cs_period = {period}
.control
set num_threads=1
save v(out) v(diff)
tran 20p $&cs_stop 0 100p

* The first decision sets the output low. The flip up is found on the
* rising ramp and the flip down on the falling one. Each is placed at the last clock edge before the output moved, and
* their mean cancels the ramp's step and any hysteresis.
let half = 0.9
let up = -1
let down = -1
meas tran up when v(out)=$&half rise=1 td=$&cs_period > /dev/null
meas tran down when v(out)=$&half fall=1 td=$&up > /dev/null
if up < 0 or down < 0 or up > cs_ramp or down < cs_ramp
  echo "strongarm_offset: error: the output did not flip once on each ramp"
  quit 1
end
let edge_up = floor((up - 10n)/cs_period)*cs_period + 10n
let edge_down = floor((down - 10n)/cs_period)*cs_period + 10n
let slope = 2*cs_span/cs_ramp
let at_up = -cs_span + slope*edge_up
let at_down = cs_span - slope*(edge_down - cs_ramp)
let offset_mv = 1000*(at_up + at_down)/2
let hysteresis_mv = 1000*(at_up - at_down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
