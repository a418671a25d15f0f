Ankaline model block run: switch curves
* ============================================================================
* switch_dc.sp
* Switch current against node voltage and against gate voltage
* ============================================================================

.include {header}
.include {cells}

* ---------------------------------------------------------------- supply and levels
vvdd  vdd  0 {vdd}
vlow  low  0 0
vhigh high 0 {vdd}

* ---------------------------------------------------------------- against node voltage
* Path 0 closed and its capacitor node held at 0 V, the section node swept.
vshunt_iv shunt_iv 0 0
xshunt_iv shunt_iv high low low low vdd 0 shunt_section
vshunt_path xshunt_iv.path0 0 0
vtwo_iv two_iv 0 0
vtwo_iv_b two_iv_b 0 0
xtwo_iv two_iv two_iv_b high low low low vdd 0 twoport
vtwo_path xtwo_iv.path0 0 0

* ---------------------------------------------------------------- against gate voltage
* Path 0's gate is forced over the driver's output, with the section node
* at 0 V and the path capacitor's node at the probe voltage. Both switches
* of the two-port path carry current, so the curve is halved for one. The
* gate ramps over 1 us in a transient, because a DC sweep against the
* driver needs gmin stepping at every point at the fast corner; the ramp's
* displacement current is about 0.2 uA.
.param probe = 30m
.param ramp  = 1u
.csparam probe_v = {probe}
.csparam ramp_s  = {ramp}
vshunt_node shunt_g 0 0
xshunt_g shunt_g low low low low vdd 0 shunt_section
vshunt_gate xshunt_g.gate0 0 pwl(0 -0.2 {ramp} {vdd + 0.2})
vshunt_probe xshunt_g.path0 0 {probe}
xtwo_g 0 0 low low low low vdd 0 twoport
vtwo_gate xtwo_g.gate0 0 pwl(0 -0.2 {ramp} {vdd + 0.2})
vtwo_probe xtwo_g.path0 0 {probe}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vshunt_iv -0.4 0.4 0.02
wrdata shunt_iv.txt i(vshunt_path)
dc vtwo_iv -0.4 0.4 0.02
wrdata twoport_iv.txt i(vtwo_path)
tran 2n $&ramp_s 0 2n
wrdata shunt_gate.txt v(xshunt_g.gate0) i(vshunt_probe)
wrdata twoport_gate.txt v(xtwo_g.gate0) i(vtwo_probe)
echo "probe_v $&probe_v" > gate_probe.txt
.endc
.end
