* mirror1to4 bench: output current against four times the reference, output held at V(IN)

xdut IN OUT VSS mirror1to4

* supplies
Vvss VSS 0 0
Vdd VDD 0 {vdd}

* reference feed, 50 uA in each of the four reference units
Iref VDD REF 200u
Vin REF IN 0

* output held at the reference's drain voltage
Eout HOLD 0 IN 0 1
Vout HOLD OUT 0

.control
set num_threads=1
op
let current_ratio = i(vout) / i(vin)
let ratio_err_pct = 100 * abs(i(vout) / (4 * i(vin)) - 1)
print current_ratio
print ratio_err_pct
.endc

.end
