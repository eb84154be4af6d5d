* Matched input and a cubic voltage gain to the output, v(RFOUT) = 5 v(RFIN) - 362 v(RFIN)^3, for the hand
* P1dB and IIP3. Written by hand.
.subckt lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Bgain RFOUT VSS V = 5 * V(RFIN, VSS) - 362 * V(RFIN, VSS) * V(RFIN, VSS) * V(RFIN, VSS)
.ends lna
