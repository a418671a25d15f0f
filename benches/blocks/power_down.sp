Ankaline supply current in power-down
* ============================================================================
* power_down.sp
* Supply current with run, enable and the clock held low
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlist/clkgen.spice
.include ../../build/netlist/phase_delay.spice
.include ../../build/netlist/shunt_section.spice
.include ../../build/netlist/twoport.spice
.include ../../build/netlist/cap_bank.spice
.include ../../build/netlist/preamp.spice
.include ../../build/netlist/envelope_detector.spice
.include ../../build/netlist/strongarm.spice
.include ../../build/netlist/logic_buffer.spice
.include ../../spice/ankaline.spice

.param vdd = 1.8

* ---------------------------------------------------------------- supply and inputs
* Every logic input low, the 800 MHz clock stopped low, 50 ohm at both ports
vvdd vdd 0 {vdd}
vlow low 0 0
rsrc rf_in 0 50
rld  rf_out 0 50
xdut rf_in rf_out low low low low low low low low low low low low cmp_out vdd 0 ankaline

* ---------------------------------------------------------------- run
* A transient from the operating point, since a failed operating point
* would turn into a transient one and leave latches undecided.
.control
set num_threads=1
tran 1n 200n
meas tran current avg i(vvdd) from=100n to=200n
let power_down_ua = -1e6 * current
echo "power_down_ua = $&power_down_ua"
.endc
.end
