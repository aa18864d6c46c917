ramis_ref start-up

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 0 1u 0 2u {vdd})
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

* COMPARATOR INPUT LOAD
xload 0 vref tail tail sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrtop vdd tail 0 rhigh w=1u l=100u
xrbot tail 0 0 rhigh w=1u l=100u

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
