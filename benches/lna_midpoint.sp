* LNA midpoint: the swing of an inner net (the drain of M1 unless the bench names another) for one tone at 2.44 GHz
* behind 50 ohm into 50 ohm, from .ac and from a transient, and the net's impedance from a 1 A .ac current into it
* with both ports terminated
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup VDD 0 dc $VDD
Vss VSS 0 dc 0
xdut RFIN RFOUT VDD VSS lna

Vs SOURCE VSS dc 0 ac $AMPLITUDE sin(0 $AMPLITUDE 2.44e9)
Rs SOURCE RFIN 50
RL RFOUT VSS 50

* The probe reaches the net inside the block by its flattened name. It is open in the swing runs.
Imid VSS xdut.$NET dc 0 ac 0

* the p1db bench's transient options, for the same reason
.options method=gear maxord=2 reltol=1e-4 chgtol=1e-13
.save v(xdut.$NET)

.control
ac lin 1 2.44e9 2.44e9
write midpoint_swing.raw v(xdut.$NET)

tran $STEP $STOP $START $STEP
write midpoint_tran.raw v(xdut.$NET)

* source off, probe on
alter vs ac = 0
alter imid ac = 1
ac lin 1 2.44e9 2.44e9
write midpoint_z.raw v(xdut.$NET)
.endc

.end
