* ============================================================================
* coil.spice
* Off-chip T-section coil, 39.8 nH with Q of 100
* ============================================================================

* 39.8 nH resonates 3.98 pF at 400 MHz; 1.0 ohm gives Q = 100 there
.subckt coil a b
L1 a loss 39.8n
R1 loss b 1.0
.ends coil
