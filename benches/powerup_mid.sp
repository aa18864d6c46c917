RAMIS power-up that stops between the falling and rising thresholds

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures both thresholds on a 0.2 V/ms triangle. The second powers up in 100 us to
* the midpoint and rests there for 2 ms, where reset must stay asserted.
.param v_top={vdd} t_rest=2m v_mid=1.0
.include benches/thresholds.inc
.csparam t_rest={t_ramp + t_rest}
vmid supply_mid 0 pwl(0 0 {t_ramp} {v_mid} {t_ramp + t_rest} {v_mid})
rmid supply_mid vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran falling_v find v(vdd) when v(rst_n)=0.5 fall=1 from=$&t_fall
meas tran rising_v find v(vdd) when v(rst_n)=0.5 rise=1 from=$&t_turn
let middle = (falling_v + rising_v)/2
echo "falling_v = $&falling_v" > events.txt
echo "rising_v = $&rising_v" >> events.txt
echo "v_mid = $&middle" >> events.txt
echo "t_end = $&t_rest" >> events.txt

* second run from the plateau source
* The level is a parameter, so it takes reset, and reset undoes any alter made before it.
alterparam v_mid = $&middle
reset
alter rsupply r=1e12
alter rmid r=10
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.xout.rdone) v(xramis.sleep)
tran 2u $&t_rest 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.xout.rdone) v(xramis.sleep)
.endc

.end
