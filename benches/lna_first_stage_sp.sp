* LNA first stage: .ac over the band from a 50 ohm source into RFIN, with OUT loaded by the cell's RL alone.
* S11 is 2 v(RFIN)/v(SOURCE) - 1, and the gain is 20 log10 |2 v(OUT)/v(SOURCE)|, from the available source
* voltage into RL. ngspice's .sp wants a second port, which OUT would have to carry.
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup SUPPLY 0 dc $VDD
Lsup SUPPLY FEED 1n
Rsup FEED VDD 0.5
Vss VSS 0 dc 0
xdut RFIN OUT VB VDD VSS lna_first_stage

* MB1's diode in the kit form that the LNA's netlist writes, fed by the current that the sizing asks of it
Ibias 0 VB dc $BIAS
XMB VB VB VSS VSS sg13_lv_nmos w=3.38u l=0.13u ng=2

Vs SOURCE VSS dc 0 ac 1
Rs SOURCE RFIN 50

.control
ac lin 168 2.4e9 2.4835e9
write ac_band.raw v(rfin) v(out) v(source)
.endc

.end
