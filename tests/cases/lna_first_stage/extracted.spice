* The first stage's spirals in the form that rfcells.pex writes them, shunt=0, for the coupling lines. Written by
* hand.
.subckt lna_first_stage RFIN OUT VB VDD VSS
XLG_L1 IN1 G1 LG_sub inductor2 w=12u s=2.1u d=182.46u nr_r=5 shunt=0
XLS_L1 S1 VSS LS_sub inductor2 w=24u s=2.1u d=236.7u nr_r=2 shunt=0
XLA_L1 X D1 LA_sub
+ inductor2 w=14u s=2.1u d=230.42u nr_r=3 shunt=0
.ends lna_first_stage
