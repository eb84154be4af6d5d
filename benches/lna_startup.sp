* LNA start-up: the supply ramped from 0 V in 10 us and then in 10 ms, each held, against the operating point
.include "$HEADER"
.include "$NETLIST"
$COUPLING

Vsup VDD 0 dc $VDD pwl(0 0 10u $VDD)
Vss VSS 0 dc 0
Rs RFIN VSS 50
RL RFOUT VSS 50
xdut RFIN RFOUT VDD VSS lna

.control
op
write startup_op.raw i(vsup)

* 10 us ramp, held 20 us
tran 50n 30u 0 50n
write startup_fast.raw i(vsup)

* 10 ms ramp, held 20 us
alter @vsup[pwl] = [ 0 0 10m $VDD ]
tran 10u 10.02m 0 10u
write startup_slow.raw i(vsup)
.endc

.end
