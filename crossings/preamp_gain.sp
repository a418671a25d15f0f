Ankaline preamplifier gain at 400 MHz, corner crossings
* ============================================================================
* preamp_gain.sp
* Preamplifier gain at the crossings, under signoff
* ============================================================================

* A copy of the preamplifier block bench without its own models,
* temperature and supply, which signoff supplies at each corner.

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
