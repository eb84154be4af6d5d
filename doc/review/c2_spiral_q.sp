* Case C2 of the design review: Q of a 6.5 nH spiral with series-loss Q 13 at 2.44 GHz,
* one port grounded, with 50 fF at the live port straight to ground and through 500 ohm of substrate
.param f0=2.44e9 ls=6.5n rs={2*3.14159265*f0*ls/13}
* plain: 50 fF from the live port to ground
Vp1 p1 0 dc 0 ac 1
L1 p1 m1 {ls}
R1 m1 0 {rs}
C1 p1 0 50f
* through the substrate: 50 fF in series with 500 ohm
Vp2 p2 0 dc 0 ac 1
L2 p2 m2 {ls}
R2 m2 0 {rs}
C2 p2 s2 50f
Rsub s2 0 500
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y1 = -i(vp1)
let y2 = -i(vp2)
let q1 = -imag(y1)/real(y1)
let q2 = -imag(y2)/real(y2)
print q1 q2
.endc
.end
