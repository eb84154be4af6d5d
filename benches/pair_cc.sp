* pair_cc bench: input offset of the common-centroid pair in one row, each device diode-connected at the same drain current

xdut DA DB GA GB S VSS pair_cc

* supplies
Vvss VSS 0 0
Vs S 0 0
Vdd VDD 0 {vdd}

* 50 uA into each device, its gate tied to its drain
Ia VDD DA 50u
Ib VDD DB 50u
Vga DA GA 0
Vgb DB GB 0

.control
set num_threads=1
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc

.end
