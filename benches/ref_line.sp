ramis_ref line sensitivity

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

* COMPARATOR INPUT LOAD
* Stands in for the ramis_cmp input device until the real comparator is wired in.
xload 0 vref tail tail sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrtop vdd tail 0 rhigh w=1u l=100u
xrbot tail 0 0 rhigh w=1u l=100u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref)
dc vsup 0.6 1.3 0.01
meas dc v080 find v(vref) at=0.8
meas dc v100 find v(vref) at=1.0
meas dc v120 find v(vref) at=1.2
meas dc v126 find v(vref) at=1.26
let ls = abs(v126 - v080) / v100 / 0.46 * 1e6
let vref_mv = v120 * 1e3
echo "ls_ppm_per_v = $&ls"
echo "vref_mv = $&vref_mv"
.endc
.end
