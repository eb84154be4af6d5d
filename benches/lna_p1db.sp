* LNA input 1 dB compression: one tone at 2.44 GHz behind 50 ohm into 50 ohm, one transient at each level
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup VDD 0 dc $VDD
Vss VSS 0 dc 0
xdut RFIN RFOUT VDD VSS lna

Vs SOURCE VSS dc 0 sin(0 1m 2.44e9)
Rs SOURCE RFIN 50
RL RFOUT VSS 50

* The RF model's charge nodes in the dummies of M2 hold the step near 0.1 ps at the default chgtol of 1e-14 C.
* At 1e-13 C and a 5 ps step the output tone at -16 dBm read within 0.015 dB of the default's, in a tenth of the time.
.options method=gear maxord=2 reltol=1e-4 chgtol=1e-13
.save v(rfout)

.control
set appendwrite
foreach amplitude $AMPLITUDES
  alter @vs[sin] = [ 0 $$amplitude 2.44e9 ]
  tran $STEP $STOP $START $STEP
  write p1db.raw v(rfout)
end
.endc

.end
