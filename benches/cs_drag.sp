RAMIS rising threshold after a triangle down to 0.7 V

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The trip bench's 0.1 V/ms triangle to 0.9 V, then the same slope down to 0.7 V and back. Below
* 0.9 V the comparator's output rails, and the pair's gate charge can drag vref as it rebalances.
.param t_ramp=100u t_fall=1.5m rate=100 v_low=0.9 v_deep=0.7
.param t_turn={t_fall + (vdd - v_low)/rate}
.param t_top={t_turn + (vdd - v_low)/rate}
.param t_deep_turn={t_top + (vdd - v_deep)/rate}
.param t_end={t_deep_turn + (vdd - v_deep)/rate}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_top={t_top}
.csparam t_deep_turn={t_deep_turn}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_turn} {v_low} {t_top} {vdd} {t_deep_turn} {v_deep}
+ {t_end} {vdd})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xcmp.cs)
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xcmp.cs)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_top = $&t_top" >> events.txt
echo "t_deep_turn = $&t_deep_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
.endc

.end
