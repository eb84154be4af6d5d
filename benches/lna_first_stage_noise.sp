* LNA first stage noise figure over the band: the source resistor at 290 K whatever the corner's temperature, OUT
* loaded by the cell's RL alone, and the bench's supply feed noiseless
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup SUPPLY 0 dc $VDD
Lsup SUPPLY FEED 1n
Rsup FEED VDD 0.5 noisy=0
Vss VSS 0 dc 0
xdut RFIN OUT VB VDD VSS lna_first_stage

* MB1's diode in the kit form that the LNA's netlist writes, fed by the current that the sizing asks of it
Ibias 0 VB dc $BIAS
XMB VB VB VSS VSS sg13_lv_nmos w=3.38u l=0.13u ng=2

* dtemp and not temp=, which gives a wrong noise temperature in ngspice 45
Vs SOURCE VSS dc 0 ac 1
Rs SOURCE RFIN 50 dtemp=$DTEMP

.control
noise v(OUT) vs lin 168 2.4e9 2.4835e9
setplot noise1
write noise_source.raw inoise_spectrum
.endc

.end
