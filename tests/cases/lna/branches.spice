* Two resistor branches through spirals, the second drawn with its ports the other way round, for the hand
* figures of the op bench: 1.2 V over 1 kohm and 2 kohm. Written by hand.
.subckt lna RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rout RFOUT VSS 50
R1 VDD A 1k
XLa A VSS VSS inductor2 w=10u s=2.1u d=120u nr_r=2
R2 VDD B 2k
XLb VSS B VSS
+ inductor2 w=10u s=2.1u d=120u nr_r=2
.ends lna
