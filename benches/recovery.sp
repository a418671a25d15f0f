Ankaline climb from three codes above the notch, then the multitone
* ============================================================================
* recovery.sp
* One climb, then the filter at the code it ends on
* ============================================================================

* The deck runs from a copy in build/recovery, on the schematic netlists.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlist/cap_bank.spice
.include ../../build/netlist/clkgen.spice
.include ../../build/netlist/envelope_detector.spice
.include ../../build/netlist/logic_buffer.spice
.include ../../build/netlist/phase_delay.spice
.include ../../build/netlist/preamp.spice
.include ../../build/netlist/shunt_section.spice
.include ../../build/netlist/strongarm.spice
.include ../../build/netlist/twoport.spice
.include ../../spice/ankaline.spice

* ---------------------------------------------------------------- settings
* The notch at typical is code 23 (calibrate bench sweep); the climb
* starts three codes above it and ends four codes below it.
.param   vdd        = 1.8
.csparam start_code = 26
.csparam settle     = 1.3u

* -15 dBm available from 50 ohm is 112.5 mV peak open circuit.
.param   pilot_dbm  = -15
.param   pilot      = {2*sqrt(2*50*pow(10, (pilot_dbm - 30)/10))}

* The whole run takes the filter bench's 40 ps step limit, so the pilot is
* pulled through the inverse trapezoidal map for 40 ps, not 125 ps as in
* the calibrate bench. time_step must equal the step limit of the tran line.
.param   time_step  = 40p
.param   pi         = {4*atan(1)}
.param   pilot_hz   = {atan(pi*400e6*time_step)/(pi*time_step)}

* 20 mV peak open circuit is -30 dBm for each comb tone, 63.2 mV is -20 dBm.
.param   amp        = 20m
.param   amp_high   = 63.2m

* ---------------------------------------------------------------- supply and clocks
* The 800 MHz clock runs from the start and reaches clk_in through a gate
* that follows done. done moves about 160 ps after an edge of the 25 MHz
* clock, so the 450 ps delay puts that moment in the middle of a low half
* and the first pulse is whole.
vvdd     vdd        0 {vdd}
vclk     clk_free   0 pulse(0 {vdd} 450p 50p 50p 575p 1250p)
bclk     clk_src    0 v = v(clk_free) * v(done) / {vdd}
rclk     clk_src    clk_in 50
vsystem  sys_src    0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rsystem  sys_src    sys_clk 50

* ---------------------------------------------------------------- pilot
vpilot   pilot      0 sin(0 {pilot} {pilot_hz})

* ---------------------------------------------------------------- tones
* The comb, levels and phases of the filter bench: even offsets below
* 400 MHz, odd ones above, 449 MHz for 450 MHz, Schroeder phases.
vtone1   comb       tone1  sin(0 {amp_high} 384e6 0 0 {180*1*0/18})
vtone2   tone1      tone2  sin(0 {amp_high} 386e6 0 0 {180*2*1/18})
vtone3   tone2      tone3  sin(0 {amp_high} 388e6 0 0 {180*3*2/18})
vtone4   tone3      tone4  sin(0 {amp_high} 390e6 0 0 {180*4*3/18})
vtone5   tone4      tone5  sin(0 {amp} 392e6 0 0 {180*5*4/18})
vtone6   tone5      tone6  sin(0 {amp} 394e6 0 0 {180*6*5/18})
vtone7   tone6      tone7  sin(0 {amp} 396e6 0 0 {180*7*6/18})
vtone8   tone7      tone8  sin(0 {amp} 398e6 0 0 {180*8*7/18})
vtone9   tone8      tone9  sin(0 {amp} 401e6 0 0 {180*9*8/18})
vtone10  tone9      tone10 sin(0 {amp} 403e6 0 0 {180*10*9/18})
vtone11  tone10     tone11 sin(0 {amp} 405e6 0 0 {180*11*10/18})
vtone12  tone11     tone12 sin(0 {amp} 407e6 0 0 {180*12*11/18})
vtone13  tone12     tone13 sin(0 {amp} 409e6 0 0 {180*13*12/18})
vtone14  tone13     tone14 sin(0 {amp_high} 411e6 0 0 {180*14*13/18})
vtone15  tone14     tone15 sin(0 {amp_high} 413e6 0 0 {180*15*14/18})
vtone16  tone15     tone16 sin(0 {amp_high} 415e6 0 0 {180*16*15/18})
vtone17  tone16     tone17 sin(0 {amp_high} 350e6 0 0 {180*17*16/18})
vtone18  tone17     0      sin(0 {amp_high} 449e6 0 0 {180*18*17/18})

* ---------------------------------------------------------------- source and load
* done hands the 50 ohm source over from the pilot to the comb in 50 ps.
bsource  src        0 v = v(pilot) * (1 - v(done) / {vdd}) + v(comb) * v(done) / {vdd}
rsource  src        rf_in 50
rload    rf_out     0 50

* ---------------------------------------------------------------- logic
aclock [sys_clk cmp_out] [d_clk d_cmp] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

acal [d_clk d_cmp]
+    [d_code4 d_code3 d_code2 d_code1 d_code0 d_run d_enable d_sample_a d_sample_b d_cmp_clk d_swap
+     d_busy d_done] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["../cosim/recovery.vvp"] delay=100p

* Outputs reach the top's logic buffers with 50 ps edges.
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_run d_enable d_sample_a d_sample_b d_cmp_clk d_swap
+     d_busy d_done]
+    [code4 code3 code2 code1 code0 run det_enable sample_a sample_b cmp_clk swap busy done]
+    logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- filter
* schematic view of every cell, the two-port core included
xdut rf_in rf_out clk_in run code0 code1 code2 code3 code4 det_enable sample_a sample_b cmp_clk swap
+    cmp_out vdd 0 ankaline

* ---------------------------------------------------------------- run
* The run pauses when done rises, then goes on for settle more: 0.25 us of
* settling and a 1 us window, with 50 ns to spare. recovery.py reads both
* the climb and the multitone from recovery.txt. 6 us bounds a climb that
* never ends.
.control
set num_threads=1
* XSPICE cuts trtol to 1 by default; the step limit holds the step instead.
set xtrtol=7
echo "$&start_code" > start_code.txt

* The pause on done must be breakpoint 1, since it is deleted by number.
stop when v(done) gt 1.2
save v(src) v(rf_in) v(rf_out) v(vdd) vvdd#branch v(run) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 40p 6u 0 40p

* multitone
let done_at = time[length(time) - 1]
let finish = done_at + settle
delete 1
stop when time = $&finish
resume

* results
* Steps shorter than 10 fs follow some clock edges, so wrdata writes 12
* digits instead of 8 to keep the time column increasing.
let supply_power = -v(vdd)*vvdd#branch
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata recovery.txt v(src) v(rf_in) v(rf_out) supply_power v(run) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
let time_points = length(time)
echo "start_code = $&start_code"
echo "time_points = $&time_points"
.endc
.end
