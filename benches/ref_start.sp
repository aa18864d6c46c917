ramis_ref start-up, loaded by the comparator

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 0 1u 0 2u {vdd})
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

.include benches/cmp_load.inc

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref) i(vmeas)
tran 50n 1.5m uic
meas tran vfinal avg v(vref) from=1.45m to=1.5m
meas tran idd avg i(vmeas) from=1.4m to=1.5m
let error = abs(v(vref) - vfinal) / vfinal
meas tran tsettle when error=0.01 cross=last
let settle_us = (tsettle - 1u) * 1e6
let vref_mv = vfinal * 1e3
let idd_na = idd * 1e9
echo "settle_us = $&settle_us"
echo "vref_mv = $&vref_mv"
echo "idd_na = $&idd_na"
.endc
.end
