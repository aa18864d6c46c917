RAMIS comparator stability, slow triangle with seeded supply noise

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The supply noise is 5 times the comparator input noise referred to the supply through the
* divider ratio, taken at its largest (ss, 0 C) from the input_noise bench, and used at every
* corner. A .noise run of the whole macro here found no operating point. The noise starts at
* 1 ms, after the power-up sequence, and a new value every 4 us keeps the run short.
.param t_ramp=100u t_fall=1.5m rate=200 v_low=0.9 noise_sd=8.3m
.param t_turn={t_fall + (vdd - v_low)/rate}
.param t_end={t_turn + (vdd - v_low)/rate}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
vsup supply_ramp 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_turn} {v_low} {t_end} {vdd})
vnoise supply supply_ramp dc 0 trrandom(2 4u 1m {noise_sd} 0)
vpd pd_drive 0 0

.control
save v(vdd) v(xramis.cmp) v(xramis.vref) v(xramis.vdiv) v(xramis.ok) v(xramis.xout.okraw) v(rst_n)
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(xramis.cmp) v(xramis.vref) v(xramis.vdiv) v(xramis.ok) v(xramis.xout.okraw) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_end = $&t_end" >> events.txt
echo "crossings = 2" >> events.txt
.endc

.end
