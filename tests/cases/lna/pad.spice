* Resistive T pad in the LNA's ports, for the hand figures of the sp bench and the transient gain. With 50 ohm
* at each port: S11 = 7.5/107.5, S22 = 1.176/101.176, S21 = S12 = 0.581395. Written by hand.
.subckt lna RFIN RFOUT VDD VSS
Ra RFIN X 20
Rb X VSS 100
Rc X RFOUT 10
.ends lna
