* mim bench: capacitance of each half of the MIM array to the common plate C, and the ratio of the halves

xdut A B C mim

* common plate driven, both halves held at ground by ammeters
Vc C 0 dc {vdd} ac 1
Va A 0 0
Vb B 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_a_pf = 1e12 * imag(i(va)) / (2 * pi * 1e6)
let c_b_pf = 1e12 * imag(i(vb)) / (2 * pi * 1e6)
let ratio_err_pct = 100 * abs(c_a_pf / c_b_pf - 1)
print c_a_pf
print c_b_pf
print ratio_err_pct
.endc

.end
