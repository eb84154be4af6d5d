* LNA operating point: supply current and the DC currents of the mirrored branches
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup VDD 0 dc $VDD
Vss VSS 0 dc 0
Rs RFIN VSS 50
RL RFOUT VSS 50
xdut RFIN RFOUT VDD VSS lna

.control
op
write op.raw all
.endc

.end
