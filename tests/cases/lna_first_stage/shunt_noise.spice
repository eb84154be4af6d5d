* 200 ohm across the input and a noiseless unity buffer to OUT, for the hand noise figure of the first stage's
* bench: with the source at 290 K and the shunt at the run's temperature T, F = 1 + (T / 290 K) (50 / 200).
* Written by hand.
.subckt lna_first_stage RFIN OUT VB VDD VSS
Rshunt RFIN VSS 200
Ebuffer OUT VSS RFIN VSS 1
Rsupply VDD VSS 1k
.ends lna_first_stage
