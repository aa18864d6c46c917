RAMIS comparator stability, slow triangle with seeded supply noise

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The supply noise is set from a .noise run of the comparator input at vdd: its standard deviation is
* 5 times the input noise referred to the supply through the divider ratio. A new value every 4 us
* keeps the run short.
.param t_ramp=100u t_fall=1.5m rate=200 v_low=0.9 noise_sd=1m
.param t_turn={t_fall + (vdd - v_low)/rate}
.param t_end={t_turn + (vdd - v_low)/rate}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
vsup supply_ramp 0 dc {vdd} ac 1 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_turn} {v_low} {t_end} {vdd})
vnoise supply supply_ramp dc 0 trrandom(2 4u 0 {noise_sd} 0)
vpd pd_drive 0 0

* The operating point for .noise must find the reference started.
.nodeset v(xramis.vref)=0.2 v(xramis.xref.x)=0.45

.control
op
let ratio = v(xramis.vdiv)/v(vdd)
let vref_op = v(xramis.vref)*1e3
echo "vref_op_mv = $&vref_op"
noise v(xramis.vdiv, xramis.vref) vsup dec 10 10 1meg
setplot noise2
let input_uv = onoise_total*1e6
echo "input_noise_uv = $&input_uv"
let sd = 5*onoise_total/op1.ratio
let sd_mv = sd*1e3
echo "supply_noise_mv = $&sd_mv"
alterparam noise_sd = $&sd
reset
save v(vdd) v(xramis.cmp)

* A looser tolerance keeps this run within minutes. The figure counts edges, not levels.
option reltol=1e-4
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(xramis.cmp)
echo "t_fall = $&t_fall" > events.txt
echo "t_end = $&t_end" >> events.txt
echo "crossings = 2" >> events.txt
.endc

.end
