* 100 ohm from RFIN to OUT and 100 ohm from OUT to VSS in the first stage's ports, for the hand figures of its sp
* bench. From a 50 ohm source: S11 = 150/250, and the gain 2 v(OUT)/v(SOURCE) = 2 (100/250). Written by hand.
.subckt lna_first_stage RFIN OUT VB VDD VSS
Ra RFIN OUT 100
Rb OUT VSS 100
Rsupply VDD VSS 1k
.ends lna_first_stage
