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
