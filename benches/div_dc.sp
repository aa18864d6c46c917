RAMIS thresholds from the divider and reference alone, DC

* SUPPLY, REFERENCE AND DIVIDER
vsup sup 0 {vdd}
rsup sup vdd 10
vok okdrive 0 {vdd}
xref vdd 0 vref ramis_ref
xdiv vdd 0 0 okdrive vdiv ramis_div

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref) v(vdiv) v(xdiv.dn)
dc vsup 0.8 1.26 0.002
let gap = v(vdiv) - v(vref)
meas dc falling_v when gap=0 cross=1
let fall = falling_v
alter vok dc=0
dc vsup 0.8 1.26 0.002
let gap = v(vdiv) - v(vref)
meas dc rising_v when gap=0 cross=1
let fall = dc1.fall
let hyst = (rising_v - fall)*1e3
echo "falling_v = $&fall"
echo "rising_v = $&rising_v"
echo "hysteresis_mv = $&hyst"
.endc
.end
