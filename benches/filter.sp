Ankaline filter multitone at a fixed code
* ============================================================================
* filter.sp
* S21, S11, bandwidth and power from one multitone
* ============================================================================

.include ../spice/ankaline.spice

* ---------------------------------------------------------------- settings
* 20 mV peak open circuit is -30 dBm available from 50 ohm, for each tone.
* The code is fixed here until the model picks the trimmed code.
.param amp     = 20m
.param code    = 15

* ---------------------------------------------------------------- supply and clock
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 575p 1250p)
rclk clk_src clk_in 50

* ---------------------------------------------------------------- logic levels
vrun run 0 {vdd}
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vidle idle 0 0

* ---------------------------------------------------------------- tones
* 385.5 to 414.5 MHz in 1 MHz steps, then 350 and 450 MHz, Schroeder phases
vtone1  src    tone1  sin(0 {amp} 385.5e6 0 0 {180*1*0/32})
vtone2  tone1  tone2  sin(0 {amp} 386.5e6 0 0 {180*2*1/32})
vtone3  tone2  tone3  sin(0 {amp} 387.5e6 0 0 {180*3*2/32})
vtone4  tone3  tone4  sin(0 {amp} 388.5e6 0 0 {180*4*3/32})
vtone5  tone4  tone5  sin(0 {amp} 389.5e6 0 0 {180*5*4/32})
vtone6  tone5  tone6  sin(0 {amp} 390.5e6 0 0 {180*6*5/32})
vtone7  tone6  tone7  sin(0 {amp} 391.5e6 0 0 {180*7*6/32})
vtone8  tone7  tone8  sin(0 {amp} 392.5e6 0 0 {180*8*7/32})
vtone9  tone8  tone9  sin(0 {amp} 393.5e6 0 0 {180*9*8/32})
vtone10 tone9  tone10 sin(0 {amp} 394.5e6 0 0 {180*10*9/32})
vtone11 tone10 tone11 sin(0 {amp} 395.5e6 0 0 {180*11*10/32})
vtone12 tone11 tone12 sin(0 {amp} 396.5e6 0 0 {180*12*11/32})
vtone13 tone12 tone13 sin(0 {amp} 397.5e6 0 0 {180*13*12/32})
vtone14 tone13 tone14 sin(0 {amp} 398.5e6 0 0 {180*14*13/32})
vtone15 tone14 tone15 sin(0 {amp} 399.5e6 0 0 {180*15*14/32})
vtone16 tone15 tone16 sin(0 {amp} 400.5e6 0 0 {180*16*15/32})
vtone17 tone16 tone17 sin(0 {amp} 401.5e6 0 0 {180*17*16/32})
vtone18 tone17 tone18 sin(0 {amp} 402.5e6 0 0 {180*18*17/32})
vtone19 tone18 tone19 sin(0 {amp} 403.5e6 0 0 {180*19*18/32})
vtone20 tone19 tone20 sin(0 {amp} 404.5e6 0 0 {180*20*19/32})
vtone21 tone20 tone21 sin(0 {amp} 405.5e6 0 0 {180*21*20/32})
vtone22 tone21 tone22 sin(0 {amp} 406.5e6 0 0 {180*22*21/32})
vtone23 tone22 tone23 sin(0 {amp} 407.5e6 0 0 {180*23*22/32})
vtone24 tone23 tone24 sin(0 {amp} 408.5e6 0 0 {180*24*23/32})
vtone25 tone24 tone25 sin(0 {amp} 409.5e6 0 0 {180*25*24/32})
vtone26 tone25 tone26 sin(0 {amp} 410.5e6 0 0 {180*26*25/32})
vtone27 tone26 tone27 sin(0 {amp} 411.5e6 0 0 {180*27*26/32})
vtone28 tone27 tone28 sin(0 {amp} 412.5e6 0 0 {180*28*27/32})
vtone29 tone28 tone29 sin(0 {amp} 413.5e6 0 0 {180*29*28/32})
vtone30 tone29 tone30 sin(0 {amp} 414.5e6 0 0 {180*30*29/32})
vtone31 tone30 tone31 sin(0 {amp} 350e6 0 0 {180*31*30/32})
vtone32 tone31 0      sin(0 {amp} 450e6 0 0 {180*32*31/32})
rsource src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out clk_in run code0 code1 code2 code3 code4 idle idle idle idle idle
+ cmp_out vdd 0 ankaline

* ---------------------------------------------------------------- run
.control
set num_threads=1
save v(src) v(rf_in) v(rf_out) v(vdd) vvdd#branch
* 0.5 us of settling, then a 2 us window: every tone sits on a 0.5 MHz bin
tran 10p 2.5u 0.5u 20p
linearize v(src) v(rf_in) v(rf_out) v(vdd) vvdd#branch
let supply_power = -v(vdd)*vvdd#branch
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(src) v(rf_in) v(rf_out) supply_power
.endc
.end
