* Parallel RLC at D1, fed from RFIN through 50 ohm, for the hand figures of the midpoint bench. With the 50 ohm
* source, D1 sees 100 ohm, 50 ohm, 1 pF and 10 nH in parallel. Written by hand.
.subckt lna RFIN RFOUT VDD VSS
Ra RFIN D1 50
Rb D1 VSS 50
Cm D1 VSS 1p
Lm D1 VSS 10n
Ro RFOUT VSS 50
.ends lna
