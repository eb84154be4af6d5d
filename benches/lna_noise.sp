* LNA noise figure over the band: the source resistor at 290 K whatever the corner's temperature, the load
* noiseless, and a second run with the source resistor noiseless
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup VDD 0 dc $VDD
Vss VSS 0 dc 0
xdut RFIN RFOUT VDD VSS lna

* dtemp and not temp=, which gives a wrong noise temperature in ngspice 45
Vs SOURCE VSS dc 0 ac 1
Rs SOURCE RFIN 50 dtemp=$DTEMP
RL RFOUT VSS 50 noisy=0

.control
noise v(RFOUT) vs lin 168 2.4e9 2.4835e9
setplot noise1
write noise_source.raw inoise_spectrum

alter rs noisy=0
noise v(RFOUT) vs lin 168 2.4e9 2.4835e9
setplot noise3
write noise_noiseless.raw inoise_spectrum
.endc

.end
