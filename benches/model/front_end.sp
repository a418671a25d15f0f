Ankaline model block run: preamplifier, detector and comparator together
* ============================================================================
* front_end.sp
* Detector transfer and two decisions
* ============================================================================

.include {header}
.include {cells}

* ---------------------------------------------------------------- supply
vvdd vdd 0 {vdd}
.csparam supply = {vdd}

* ---------------------------------------------------------------- pilot
* The pilot at rf_in comes from a 25 ohm source, the 50 ohm source and
* load in parallel. Its envelope follows the code amplitudes in turn; the
* stimulus lines below set the envelope and the logic levels.
bpilot pilot 0 v = v(envelope) * sin(2 * 3.141592653589793 * 400e6 * time)
rpilot pilot rf_in 25

* ---------------------------------------------------------------- front end
xbuf_enable det_enable det_enable_i vdd 0 logic_buffer
xbuf_sa     sample_a   sample_a_i   vdd 0 logic_buffer
xbuf_sb     sample_b   sample_b_i   vdd 0 logic_buffer
xbuf_clk    cmp_clk    cmp_clk_i    vdd 0 logic_buffer
xbuf_swap   swap       swap_i       vdd 0 logic_buffer
xpreamp   rf_in det_enable_i pre_out vdd 0 preamp
xdetector pre_out det_enable_i sample_a_i sample_b_i det_a det_b vdd 0 envelope_detector
xcmp      det_a det_b cmp_clk_i swap_i cmp_out vdd 0 strongarm

* {stimulus}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det_a) v(det_b) v(cmp_out) v(envelope)
tran 100p $&stop_time 0 100p
wrdata front_end.txt v(det_a) v(det_b) v(cmp_out) v(envelope)
.endc
.end
