* ============================================================================
* tsection.spice
* CLC T-section, a lumped quarter-wave line of 100 ohm
* ============================================================================

.include coil.spice

.subckt tsection outer inner mid code0 code1 code2 code3 code4 vdd vss
xouter outer mid code0 code1 code2 code3 code4 vdd vss cap_bank
xcoil  mid   vss coil
xinner inner mid code0 code1 code2 code3 code4 vdd vss cap_bank
.ends tsection
