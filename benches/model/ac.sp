Ankaline model block runs: bank, coil, sections and preamplifier
* ============================================================================
* ac.sp
* Small-signal block runs behind the model
* ============================================================================

.include {header}
.include {cells}
.include {root}/spice/coil.spice

* ---------------------------------------------------------------- supply and levels
vvdd   vdd   0 {vdd}
.csparam supply = {vdd}
vlow   low   0 0
vhigh  high  0 {vdd}
vbit0  bit0  0 0
vbit1  bit1  0 0
vbit2  bit2  0 0
vbit3  bit3  0 0
vbit4  bit4  0 0
ven    en    0 0

* ---------------------------------------------------------------- bank
* Each port held by its own source, so the port currents give Y11, Y21,
* Y12 and Y22 at 400 MHz.
vbank_outer bank_outer 0 dc 0 ac 0
vbank_mid   bank_mid   0 dc 0 ac 0
xbank bank_outer bank_mid bit0 bit1 bit2 bit3 bit4 vdd 0 cap_bank

* ---------------------------------------------------------------- coil
vcoil coil_in 0 dc 0 ac 0
xcoil coil_in 0 coil

* ---------------------------------------------------------------- sections, all paths open
vshunt_off shunt_off 0 dc 0 ac 0
xshunt_off shunt_off low low low low vdd 0 shunt_section
vtwo_a_off two_a_off 0 dc 0 ac 0
vtwo_b_off two_b_off 0 dc 0 ac 0
xtwo_off two_a_off two_b_off low low low low vdd 0 twoport

* ---------------------------------------------------------------- sections, path 0 closed
vshunt_on shunt_on 0 dc 0 ac 0
xshunt_on shunt_on high low low low vdd 0 shunt_section
vtwo_on two_on 0 dc 0 ac 0
xtwo_on two_on two_on high low low low vdd 0 twoport

* ---------------------------------------------------------------- preamplifier input
* Loaded by the detector and comparator as in the chip.
vpre pre_in 0 dc 0 ac 0
xpre pre_in en pre_out vdd 0 preamp
xdet pre_out en en en det_a det_b vdd 0 envelope_detector
xcmp det_a det_b low low cmp_out vdd 0 strongarm

.control
set num_threads=1
setplot const
set wr_singlescale
set wr_vecnames
let f0 = 400e6

* ---------------------------------------------------------------- bank per code
let y11r = vector(32)
let y11i = vector(32)
let y12r = vector(32)
let y12i = vector(32)
let y22r = vector(32)
let y22i = vector(32)
let k = 0
while k lt 32
  let bits = k
  foreach bit 0 1 2 3 4
    let level = supply * (bits - 2 * floor(bits / 2))
    alter vbit{$bit} dc = $&level
    let bits = floor(bits / 2)
  end
  alter vbank_outer ac = 1
  alter vbank_mid ac = 0
  ac lin 1 $&f0 $&f0
  let y11r[k] = real(-i(vbank_outer))
  let y11i[k] = imag(-i(vbank_outer))
  let y12r[k] = real(-i(vbank_mid))
  let y12i[k] = imag(-i(vbank_mid))
  destroy
  alter vbank_outer ac = 0
  alter vbank_mid ac = 1
  ac lin 1 $&f0 $&f0
  let y22r[k] = real(-i(vbank_mid))
  let y22i[k] = imag(-i(vbank_mid))
  destroy
  let k = k + 1
end
alter vbank_mid ac = 0
echo "code y11r y11i y12r y12i y22r y22i" > bank.txt
let k = 0
while k lt 32
  let a = y11r[k]
  let b = y11i[k]
  let c = y12r[k]
  let d = y12i[k]
  let e = y22r[k]
  let f = y22i[k]
  echo "$&k $&a $&b $&c $&d $&e $&f" >> bank.txt
  let k = k + 1
end

* ---------------------------------------------------------------- one-port admittances
* The preamplifier is read with its enable high (calibration) and low (run).
let re = vector(8)
let im = vector(8)
alter vcoil ac = 1
alter vshunt_off ac = 1
alter vshunt_on ac = 1
alter vpre ac = 1
alter vtwo_on ac = 1
alter vtwo_a_off ac = 1
ac lin 1 $&f0 $&f0
let re[0] = real(-i(vcoil))
let im[0] = imag(-i(vcoil))
let re[1] = real(-i(vshunt_off))
let im[1] = imag(-i(vshunt_off))
let re[2] = real(-i(vshunt_on))
let im[2] = imag(-i(vshunt_on))
let re[3] = real(-i(vtwo_a_off))
let im[3] = imag(-i(vtwo_a_off))
let re[5] = real(-i(vtwo_on))
let im[5] = imag(-i(vtwo_on))
let re[7] = real(-i(vpre))
let im[7] = imag(-i(vpre))
destroy
alter ven dc = $&supply
alter vtwo_a_off ac = 0
alter vtwo_b_off ac = 1
ac lin 1 $&f0 $&f0
let re[4] = real(-i(vtwo_b_off))
let im[4] = imag(-i(vtwo_b_off))
let re[6] = real(-i(vpre))
let im[6] = imag(-i(vpre))
destroy
echo "element real imag" > admittances.txt
let a = re[0]
let b = im[0]
echo "coil $&a $&b" >> admittances.txt
let a = re[1]
let b = im[1]
echo "shunt_off $&a $&b" >> admittances.txt
let a = re[2]
let b = im[2]
echo "shunt_on $&a $&b" >> admittances.txt
let a = re[3]
let b = im[3]
echo "twoport_a_off $&a $&b" >> admittances.txt
let a = re[4]
let b = im[4]
echo "twoport_b_off $&a $&b" >> admittances.txt
let a = re[5]
let b = im[5]
echo "twoport_on $&a $&b" >> admittances.txt
let a = re[6]
let b = im[6]
echo "preamp_calibration $&a $&b" >> admittances.txt
let a = re[7]
let b = im[7]
echo "preamp_run $&a $&b" >> admittances.txt

.endc
.end
