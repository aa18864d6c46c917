RAMIS thresholds on a 0.1 V/ms triangle down to 0.7 V

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The trip bench's triangle, taken down to 0.7 V at the same slope. Below 0.9 V the comparator's
* output rails, and the pair's gate charge can drag vref as it rebalances on the way up. Above the
* thresholds the ramp runs at 1 V/ms, as in the trip bench.
.param t_ramp=100u t_fall=0.5m fast=1000 rate=100 v_band=1.08 v_deep=0.7 v_end=1.13
.param t_band={t_fall + (vdd - v_band)/fast}
.param t_turn={t_band + (v_band - v_deep)/rate}
.param t_end={t_turn + (v_end - v_deep)/rate}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_band} {v_band} {t_turn} {v_deep} {t_end} {v_end})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xcmp.cs)
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xcmp.cs)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
.endc

.end
