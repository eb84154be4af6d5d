* Matched input and a cubic voltage gain to the output, v(OUT) = 5 v(RFIN) - 362 v(RFIN)^3, in the first stage's
* ports, for the hand IIP3 of its iip3 bench. Written by hand.
.subckt lna_first_stage RFIN OUT VB VDD VSS
Rin RFIN VSS 50
Bgain OUT VSS V = 5 * V(RFIN, VSS) - 362 * V(RFIN, VSS) * V(RFIN, VSS) * V(RFIN, VSS)
Rsupply VDD VSS 1k
.ends lna_first_stage
