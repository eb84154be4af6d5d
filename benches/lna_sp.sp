* LNA S-parameters: .sp with 50 ohm ports over the band and from 0.1 to 10 GHz, and .ac with 50 ohm source and
* load resistors over the band, all with the supply fed through 1 nH and 0.5 ohm
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup SUPPLY 0 dc $VDD
Lsup SUPPLY FEED 1n
Rsup FEED VDD 0.5
Vss VSS 0 dc 0
xdut RFIN RFOUT VDD VSS lna

* .sp ports, each through a switch resistor that the .ac run opens. One milliohm there moved S11 by about 1e-5, which
* read as 0.26 dB at a -74 dB null (signoff sim of the draft netlist, ff_cold sample 19), so the switch is one micro-ohm.
Vp1 P1 VSS dc 0 ac 1 portnum 1 z0 50
Vp2 P2 VSS dc 0 ac 0 portnum 2 z0 50
Rport1 P1 RFIN 1u
Rport2 P2 RFOUT 1u

* .ac source and load resistors, open until the .ac run
Vs SOURCE VSS dc 0 ac 0
Rs SOURCE RFIN 1T
RL RFOUT VSS 1T

.control
sp lin 168 2.4e9 2.4835e9
write sp_band.raw s_1_1 s_2_1 s_1_2 s_2_2

sp dec 100 0.1e9 10e9
write sp_wide.raw s_1_1 s_2_1 s_1_2 s_2_2

* ports off, resistors in
alter rport1 = 1T
alter rport2 = 1T
alter vp1 ac = 0
alter rs = 50
alter rl = 50
alter vs ac = 1
ac lin 168 2.4e9 2.4835e9
write ac_band.raw v(rfin) v(rfout) v(source)
.endc

.end
