RAMIS power-up to a plateau just below the falling threshold

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the falling threshold on a 0.2 V/ms triangle. The second powers up in 10 us
* to 20 mV below it and rests there for 1 ms, where reset must stay asserted.
.param v_top={vdd}
.include benches/thresholds.inc
.param v_plateau=0.9 t_edge=10u t_plateau=1m
.param t_plateau_end={t_edge + t_plateau}
.csparam t_edge={t_edge}
.csparam t_plateau_end={t_plateau_end}
vplateau supply_plateau 0 pwl(0 0 {t_edge} {v_plateau} {t_plateau_end} {v_plateau})
rplateau supply_plateau vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran falling_v find v(vdd) when v(rst_n)=0.5 fall=1 from=$&t_fall
let plateau = falling_v - 0.02
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "falling_v = $&falling_v" >> events.txt
echo "plateau_v = $&plateau" >> events.txt

* second run from the plateau source
* The source level is a parameter, so it takes reset, and reset undoes any alter made before it.
alterparam v_plateau = $&plateau
reset
alter rsupply r=1e12
alter rplateau r=10
save v(vdd) v(rst_n) v(xramis.sleep) v(xramis.cmp) v(xramis.xout.rdone) v(xramis.xout.wcap)
tran 1u $&t_plateau_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.sleep) v(xramis.cmp) v(xramis.xout.rdone) v(xramis.xout.wcap)
echo "t_edge = $&t_edge" >> events.txt
echo "t_plateau_end = $&t_plateau_end" >> events.txt
.endc

.end
