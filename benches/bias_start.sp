ramis_bias start-up from power-down release and from a 10 ms supply ramp

* POWER-DOWN RELEASE
vsa sa 0 {vdd}
rsa sa vdda 10
vpa pa 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0)
rpa pa pda 1k
xbiasa vdda 0 pda pbiasa ramis_bias
xma ma pbiasa vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vma ma ka 0
xka ka ka 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY RAMP
vsb sb 0 pwl(0 0 10m {vdd})
rsb sb vddb 10
rpb 0 pdb 1k
xbiasb vddb 0 pdb pbiasb ramis_bias
xmb mb pbiasb vddb vddb sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmb mb kb 0
xkb kb kb 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vma) i(vmb) v(vddb) v(pbiasa) v(pbiasb)

* RELEASE AT 1 MS
tran 20n 1.06m 0 0.2u
let ia = i(vma)
let iafinal = ia[length(ia)-1]
let bada = abs(ia - iafinal) gt (0.1 * iafinal)
let tlasta = vecmax(bada * time)
let settlea = (tlasta - 1m) * 1e6
if settlea < 0
  let settlea = 0
end

* RAMP, COARSE STEPS
tran 1u 10.3m 0 2u
let ib = i(vmb)
let ibfinal = ib[length(ib)-1]
meas tran tcross when v(vddb)=0.85 rise=1
let badb = (abs(ib - ibfinal) gt (0.1 * ibfinal)) * (time gt tcross)
let tlastb = vecmax(badb * time)
let settleb = (tlastb - tcross) * 1e6
if settleb < 0
  let settleb = 0
end
let settlea = tran1.settlea
let iafinal = tran1.iafinal
let settle = settlea
if settleb > settlea
  let settle = settleb
end
let ibias = iafinal * 1e9
let ibiasramp = ibfinal * 1e9
echo "settle_pd_us = $&settlea"
echo "settle_ramp_us = $&settleb"
echo "settle_us = $&settle"
echo "ibias_na = $&ibias"
echo "ibias_ramp_na = $&ibiasramp"
.endc
.end
