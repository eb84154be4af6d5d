* 200 ohm across the input and a noiseless unity buffer to the output, for the hand noise figure: with the
* source at 290 K and the shunt at the run's temperature T, F = 1 + (T / 290 K) (50 / 200). Written by hand.
.subckt lna RFIN RFOUT VDD VSS
Rshunt RFIN VSS 200
Ebuffer RFOUT VSS RFIN VSS 1
.ends lna
