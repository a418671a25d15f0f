* ============================================================================
* coil.spice
* Off-chip T-section coil, 28 nH with Q of 100
* ============================================================================

* 28 nH lowers the inverter below the banks' coil-side capacitance, so
* the notch code lies three codes above the lowest-loss code at every
* corner; 0.70 ohm gives Q = 100 at 400 MHz
.subckt coil a b
L1 a loss 28n
R1 loss b 0.70
.ends coil
