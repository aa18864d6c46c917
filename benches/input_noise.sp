RAMIS comparator input noise from the reference and divider, for the stability bench

* SUPPLY, REFERENCE AND DIVIDER
* The comparator gates are left off the inputs, so the noise bandwidth of vref is wider than in
* the macro and the figure errs high.
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vok okdrive 0 {vdd}
xref vdd 0 vref ramis_ref
xdiv vdd 0 0 okdrive vdiv ramis_div
.nodeset v(vref)=0.2 v(xref.x)=0.45

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ratio = v(vdiv)/v(vdd)
let vref_mv = v(vref)*1e3
echo "vref_op_mv = $&vref_mv"
noise v(vdiv, vref) vsup dec 10 10 1meg
setplot noise2
let input_uv = onoise_total*1e6
let supply_mv = 5*onoise_total/op1.ratio*1e3
echo "input_noise_uv = $&input_uv"
echo "supply_noise_mv = $&supply_mv"
.endc
.end
