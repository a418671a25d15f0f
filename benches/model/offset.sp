Ankaline model block run: comparator offset at the detector's notch level
* ============================================================================
* offset.sp
* StrongARM offset from a slow differential ramp
* ============================================================================

.include {header}
.include {cells}

* ---------------------------------------------------------------- supply and inputs
* The difference ramps from -span to +span and back about the detector's
* level at the notch, one decision every 40 ns from 10 ns.
vvdd   vdd    0 {vdd}
vlow   low    0 0
.param common = {common}
.param span   = 8e-3
.param period = 40e-9
.param ramp   = {40*period}
.csparam stop_time = {2*ramp}
vclk   clk    0 pulse(0 {vdd} 10n 50p 50p {period/2 - 50p} {period})
vdiff  diff   0 pwl(0 {-span} {ramp} {span} {2*ramp} {-span})
binp   inp    0 v = {common} + v(diff)/2
binn   inn    0 v = {common} - v(diff)/2

xbuf_clk clk clk_i vdd 0 logic_buffer
xcmp     inp inn clk_i low out vdd 0 strongarm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(diff)
tran 20p $&stop_time 0 100p
wrdata offset.txt v(out) v(diff)
.endc
.end
