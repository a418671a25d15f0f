Ankaline model block run: switch gates over one clock period
* ============================================================================
* switching.sp
* Gate voltage of a shunt and a two-port switch against time
* ============================================================================

.include {header}
.include {cells}

* ---------------------------------------------------------------- clock and phases
* 800 MHz bench clock through 50 ohm, as in the filter bench
vvdd vdd     0 {vdd}
vrun run     0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 575p 1250p)
rclk clk_src clk_in 50

xclkgen clk_in run ph0 ph1 ph2 ph3 vdd 0 clkgen
cw_ph0 ph0 0 60f
cw_ph1 ph1 0 60f
cw_ph2 ph2 0 60f
cw_ph3 ph3 0 60f
xdelay0 ph0 pd0 vdd 0 phase_delay
xdelay1 ph1 pd1 vdd 0 phase_delay
xdelay2 ph2 pd2 vdd 0 phase_delay
xdelay3 ph3 pd3 vdd 0 phase_delay
cw_pd0 pd0 0 60f
cw_pd1 pd1 0 60f
cw_pd2 pd2 0 60f
cw_pd3 pd3 0 60f

* ---------------------------------------------------------------- sections
* Every section node is held at 0 V. The gate of each section's path 0,
* with its driver and loads as built, is read over two periods.
xshunt_in  0 ph0 ph1 ph2 ph3 vdd 0 shunt_section
xtwoport   0 0 pd0 pd1 pd2 pd3 vdd 0 twoport
xshunt_out 0 ph0 ph1 ph2 ph3 vdd 0 shunt_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xshunt_in.gate0) v(xtwoport.gate0)
tran 5p 15n 10n 5p
wrdata switching.txt v(xshunt_in.gate0) v(xtwoport.gate0)
.endc
.end
