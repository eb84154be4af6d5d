* LNA first stage third-order intercept: two equal tones at 2.43 and 2.45 GHz from a 50 ohm source into RFIN,
* OUT loaded by the cell's RL alone, one transient at each level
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

Vs1 TONE VSS dc 0 sin(0 1m 2.43e9)
Vs2 SOURCE TONE dc 0 sin(0 1m 2.45e9)
Rs SOURCE RFIN 50

* chgtol as in the block's IIP3 deck, where the RF model's charge nodes in M2's dummies held the step near 0.1 ps
.options method=gear maxord=2 reltol=1e-4 chgtol=1e-13
.save v(out)

.control
set appendwrite
foreach amplitude $AMPLITUDES
  alter @vs1[sin] = [ 0 $$amplitude 2.43e9 ]
  alter @vs2[sin] = [ 0 $$amplitude 2.45e9 ]
  tran $STEP $STOP $START $STEP
  write iip3.raw v(out)
end
.endc

.end
