* ladder bench: tap voltages of the 15-tap ladder across the reference, and the worst tap error in LSB

xdut TOP 0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder15

* reference across the ladder
Vref TOP 0 {vdd}

.control
set num_threads=1
op
let lsb = v(top) / 16
let ref_ua = -1e6 * i(vref)
let inl_lsb = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tap_error = abs(v(t$k) / lsb - $k)
  if tap_error > inl_lsb
    let inl_lsb = tap_error
  end
end
print ref_ua
print inl_lsb
.endc

.end
