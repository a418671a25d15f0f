Ankaline calibration climbs with the logic in d_cosim
* ============================================================================
* calibrate.sp
* Pilot sweep of all codes and two transistor climbs
* ============================================================================

.include ../spice/ankaline.spice

* ---------------------------------------------------------------- settings
* -15 dBm available from 50 ohm is 112.5 mV peak open circuit.
.param pilot_dbm = -15
.param pilot     = {2*sqrt(2*50*pow(10, (pilot_dbm - 30)/10))}

* Trapezoidal steps of h make every L and C answer at (2/h)tan(wh/2)
* instead of w, which at 125 ps would move the notch about 0.4 code low.
* The pilot is pulled down through the inverse map, so that the circuit
* sees 400 MHz. time_step must equal the step limit of the tran line.
* The pilot is then no longer locked to the 25 MHz clock, so successive
* holds catch the detector ripple (1 to 3 mV) at different phases.
.param time_step = 125p
.param pi        = {4*atan(1)}
.param pilot_hz  = {atan(pi*400e6*time_step)/(pi*time_step)}

* ---------------------------------------------------------------- supply and clocks
* The 800 MHz clock is held low: with run low every phase stays low, and
* a running divider would only cost simulation time.
vvdd    vdd     0 {vdd}
vclk    clk_src 0 0
rclk    clk_src clk_in 50
vsystem sys_src 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rsystem sys_src sys_clk 50

* ---------------------------------------------------------------- pilot and load
vpilot  pilot_src 0 sin(0 {pilot} {pilot_hz})
rsource pilot_src rf_in 50
rload   rf_out 0 50

* ---------------------------------------------------------------- logic
aclock [sys_clk cmp_out] [d_clk d_cmp] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

acal [d_clk d_cmp]
+    [d_code4 d_code3 d_code2 d_code1 d_code0 d_run d_enable d_sample_a d_sample_b d_cmp_clk d_swap
+     d_busy d_done d_finished] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrate.vvp"] delay=100p

* Outputs reach the top's logic buffers with 50 ps edges.
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_run d_enable d_sample_a d_sample_b d_cmp_clk d_swap
+     d_busy d_done d_finished]
+    [code4 code3 code2 code1 code0 run det_enable sample_a sample_b cmp_clk swap busy done finished]
+    logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- filter
xdut rf_in rf_out clk_in run code0 code1 code2 code3 code4 det_enable sample_a sample_b cmp_clk swap
+    cmp_out vdd 0 ankaline

* ---------------------------------------------------------------- run
* The sweep moves the code on every edge of the system clock, 20 ns apart,
* from 210 ns, and reads each code over the last 10 ns of its step
* (calibrate_cosim.sv). The run stops at 855 ns, between two edges, writes
* the start codes three above and three below the smallest swing and
* resumes. The front end is then disabled, and each climb starts after
* det_enable has been low for 1 us, as from power-up. calibrate.py fits
* the amplitudes from sweep.txt at the frequency in pilot.txt, checks that
* they pick the same best code, and prints the time-point count from
* points.txt.

* KLU runs this deck about 8% faster than Sparse, with the same figures.
.options klu

.control
set num_threads=1
* XSPICE cuts trtol to 1 by default; the step limit holds the step instead.
set xtrtol=7
save v(rf_in) v(xdut.a) v(xdut.det_a) v(xdut.det_b) v(code0) v(code1) v(code2) v(code3) v(code4) v(det_enable) v(sample_a) v(sample_b) v(cmp_clk) v(busy) v(finished)
stop when time = 855n
stop when v(finished) gt 0.8
tran 125p 20u 0 125p

* sweep
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(rf_in)
let best = 0
let least = 1e9
let k = 0
while k lt 32
  let first = 220e-9 + 20e-9*k
  let last  = 230e-9 + 20e-9*k
  let inside = (time ge first)*(time le last)
  let level = vecmax(v(rf_in)*inside) - vecmin(v(rf_in)*inside)
  if level lt least
    let least = level
    let best = k
  end
  let k = k + 1
end

* start codes
let up = best + 3
if up gt 31
  let up = 31
end
let down = best - 3
if down lt 0
  let down = 0
end
echo "$&up $&down" > start_codes.txt
resume

* climbs
let node_a_lowest = 1e3*vecmin(v(xdut.a))
echo "node_a_lowest_mv $&node_a_lowest" > node_a.txt
rusage tranpoints > points.txt
let pilot_hz = @vpilot[sin][2]
print pilot_hz > pilot.txt
wrdata climbs.txt v(xdut.det_a) v(xdut.det_b) v(code0) v(code1) v(code2) v(code3) v(code4) v(det_enable) v(sample_a) v(sample_b) v(cmp_clk) v(busy)
.endc
.end
