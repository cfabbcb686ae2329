* ----------------------------------------------------------------------------
* pin_linear.spice  stand-in buffer whose input is a plain capacitor
* ----------------------------------------------------------------------------
* A is c_pin to ground, and X is held low through 10 kohm.

.param c_pin = 3f

.subckt bf_buf_1 A X VDD VSS
CA A VSS {c_pin}
RX X VSS 10k
.ends
