Ankaline preamplifier gain at 400 MHz
* ============================================================================
* preamp_gain.sp
* Small-signal preamplifier gain from a 25 ohm source
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlist/preamp.spice

.param vdd = 1.8

* ---------------------------------------------------------------- circuit
* 25 ohm is the source and the load at rf_in in parallel.
vvdd    vdd     0   {vdd}
venable enable  0   {vdd}
vsrc    src     0   dc 0 ac 1
rsrc    src     in  25
xpre    in enable out vdd 0 preamp

* ---------------------------------------------------------------- run
.control
set num_threads=1
ac lin 1 400e6 400e6
let gain = mag(v(out))
let input_gain = mag(v(out)/v(in))
echo "gain = $&gain"
echo "gain_from_input = $&input_gain"
.endc
.end
