* ============================================================================
* ankaline.spice
* Ankaline filter with its calibration front end
* ============================================================================

.include tsection.spice

.subckt ankaline rf_in rf_out clk_in run code0 code1 code2 code3 code4
+ det_enable sample_a sample_b cmp_clk swap cmp_out vdd vss

* ---------------------------------------------------------------- logic inputs
xbuf_run    run        run_i        vdd vss logic_buffer
xbuf_code0  code0      code0_i      vdd vss logic_buffer
xbuf_code1  code1      code1_i      vdd vss logic_buffer
xbuf_code2  code2      code2_i      vdd vss logic_buffer
xbuf_code3  code3      code3_i      vdd vss logic_buffer
xbuf_code4  code4      code4_i      vdd vss logic_buffer
xbuf_enable det_enable det_enable_i vdd vss logic_buffer
xbuf_sa     sample_a   sample_a_i   vdd vss logic_buffer
xbuf_sb     sample_b   sample_b_i   vdd vss logic_buffer
xbuf_clk    cmp_clk    cmp_clk_i    vdd vss logic_buffer
xbuf_swap   swap       swap_i       vdd vss logic_buffer

* ---------------------------------------------------------------- phases
xclkgen clk_in run_i ph0 ph1 ph2 ph3 vdd vss clkgen

* route estimates, clkgen to the three sections
cw_ph0 ph0 vss 60f
cw_ph1 ph1 vss 60f
cw_ph2 ph2 vss 60f
cw_ph3 ph3 vss 60f

* two-port phases, an eighth of a period after the shunt phases
xdelay0 ph0 pd0 vdd vss phase_delay
xdelay1 ph1 pd1 vdd vss phase_delay
xdelay2 ph2 pd2 vdd vss phase_delay
xdelay3 ph3 pd3 vdd vss phase_delay
cw_pd0 pd0 vss 60f
cw_pd1 pd1 vss 60f
cw_pd2 pd2 vss 60f
cw_pd3 pd3 vss 60f

* ---------------------------------------------------------------- ladder
xshunt_in  rf_in ph0 ph1 ph2 ph3 vdd vss shunt_section
xt1        rf_in a t1 code0_i code1_i code2_i code3_i code4_i vdd vss tsection
xtwoport   a b pd0 pd1 pd2 pd3 vdd vss twoport
xt2        rf_out b t2 code0_i code1_i code2_i code3_i code4_i vdd vss tsection
xshunt_out rf_out ph0 ph1 ph2 ph3 vdd vss shunt_section

* ---------------------------------------------------------------- calibration front end
xpreamp   rf_in det_enable_i pre_out vdd vss preamp
xdetector pre_out det_enable_i sample_a_i sample_b_i det_a det_b vdd vss envelope_detector
xcmp      det_a det_b cmp_clk_i swap_i cmp_out vdd vss strongarm
.ends ankaline
