Ankaline filter multitone at the trimmed code
* ============================================================================
* filter.sp
* S21, S11, bandwidth and power from one multitone
* ============================================================================

.include {header}
.include {cells}
.include {root}/spice/ankaline.spice

* ---------------------------------------------------------------- settings
* 20 mV peak open circuit is -30 dBm available from 50 ohm, for each comb
* tone within 10 MHz of 400 MHz. The outer comb tones and the 350 and
* 449 MHz tones are at -20 dBm, so that what passes the filter, and its
* image, stands well above the transient's numerical floor of 5 to 30 uV
* at rf_out (design notes 17 and 33).
* The code is the one the model's calibration ends on at this corner.
.param amp      = 20m
.param amp_high = 63.2m
.csparam code   = {code}
.csparam supply = {vdd}

* ---------------------------------------------------------------- supply and clock
* The duty at half swing is 50% here. The filter command's --duty replaces
* this line in its own copy of the deck.
.param duty = 0.5
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {duty * 1250e-12 - 50e-12} 1250e-12)
rclk clk_src clk_in 50

* ---------------------------------------------------------------- logic levels
* set from .control before each analysis
vrun   run   0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vidle  idle  0 0

* ---------------------------------------------------------------- tones
* A 1 MHz grid, read over 1 us windows. The comb takes even offsets below
* 400 MHz and odd ones above, so that no tone sits on another's four-path
* image at 800 MHz - f. 449 MHz stands in for 450, whose image is 350.
* Schroeder phases.
vtone1  src    tone1  dc 0 ac 1 sin(0 {amp_high} 384e6 0 0 {180*1*0/18})
vtone2  tone1  tone2  dc 0 sin(0 {amp_high} 386e6 0 0 {180*2*1/18})
vtone3  tone2  tone3  dc 0 sin(0 {amp_high} 388e6 0 0 {180*3*2/18})
vtone4  tone3  tone4  dc 0 sin(0 {amp_high} 390e6 0 0 {180*4*3/18})
vtone5  tone4  tone5  dc 0 sin(0 {amp} 392e6 0 0 {180*5*4/18})
vtone6  tone5  tone6  dc 0 sin(0 {amp} 394e6 0 0 {180*6*5/18})
vtone7  tone6  tone7  dc 0 sin(0 {amp} 396e6 0 0 {180*7*6/18})
vtone8  tone7  tone8  dc 0 sin(0 {amp} 398e6 0 0 {180*8*7/18})
vtone9  tone8  tone9  dc 0 sin(0 {amp} 401e6 0 0 {180*9*8/18})
vtone10 tone9  tone10 dc 0 sin(0 {amp} 403e6 0 0 {180*10*9/18})
vtone11 tone10 tone11 dc 0 sin(0 {amp} 405e6 0 0 {180*11*10/18})
vtone12 tone11 tone12 dc 0 sin(0 {amp} 407e6 0 0 {180*12*11/18})
vtone13 tone12 tone13 dc 0 sin(0 {amp} 409e6 0 0 {180*13*12/18})
vtone14 tone13 tone14 dc 0 sin(0 {amp_high} 411e6 0 0 {180*14*13/18})
vtone15 tone14 tone15 dc 0 sin(0 {amp_high} 413e6 0 0 {180*15*14/18})
vtone16 tone15 tone16 dc 0 sin(0 {amp_high} 415e6 0 0 {180*16*15/18})
vtone17 tone16 tone17 dc 0 sin(0 {amp_high} 350e6 0 0 {180*17*16/18})
vtone18 tone17 0      dc 0 sin(0 {amp_high} 449e6 0 0 {180*18*17/18})
rsource src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out clk_in run code0 code1 code2 code3 code4 idle idle idle idle idle
+ cmp_out vdd 0 ankaline

* ---------------------------------------------------------------- run
* KLU takes about 16% less time a point than Sparse here, which keeps the
* ff_cold run clear of the model driver's 1200 s limit.
.options klu

.control
set num_threads=1
setplot const

* ---------------------------------------------------------------- code
let bits = code
foreach bit 0 1 2 3 4
  let level = supply * (bits - 2 * floor(bits / 2))
  alter vcode{$bit} dc = $&level
  let bits = floor(bits / 2)
end
alter vrun dc = $&supply

* ---------------------------------------------------------------- tones
* 0.25 us of settling, then two 1 us windows, the second 0.125 us later;
* filter.py reads both from the simulator's own points.
* The drawn core's four switch gates and those of the input one-port
* section give the widths and the two-port delay of the running filter.
save v(src) v(rf_in) v(rf_out) v(vdd) vvdd#branch
save v(xdut.xtwoport.gate0) v(xdut.xtwoport.gate1) v(xdut.xtwoport.gate2) v(xdut.xtwoport.gate3)
save v(xdut.xshunt_in.gate0) v(xdut.xshunt_in.gate1) v(xdut.xshunt_in.gate2) v(xdut.xshunt_in.gate3)
tran 20p 1.25u 0 40p
let supply_power = -v(vdd)*vvdd#branch
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(src) v(rf_in) v(rf_out) supply_power v(vdd)
+ v(xdut.xtwoport.gate0) v(xdut.xtwoport.gate1) v(xdut.xtwoport.gate2) v(xdut.xtwoport.gate3)
+ v(xdut.xshunt_in.gate0) v(xdut.xshunt_in.gate1) v(xdut.xshunt_in.gate2) v(xdut.xshunt_in.gate3)
let time_points = length(time)
echo "code = $&code"
echo "time_points = $&time_points"
.endc
.end
