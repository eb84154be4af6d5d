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

.options method=gear maxord=2 reltol=1e-4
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
