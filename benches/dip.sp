RAMIS recovery from a deep supply dip to just below the rising threshold

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the rising threshold on a 0.2 V/ms triangle. The second dips the supply to
* 0.3 V for 50 us and brings it back in 100 us to 20 mV below that threshold, where reset must stay
* asserted for 1 ms, then climbs to vdd at the triangle's slope. A release on the fast recovery
* would come late by the comparator and timer delays, which could hide a low threshold after the dip.
.param v_top={vdd}
.include benches/thresholds.inc
.param v_dip=0.3 v_plateau=1.0 t_dip_hold=50u t_recover=100u t_dip=1.5m t_hold=1m
.param t_up={t_dip + 10u + t_dip_hold}
.param t_plateau={t_up + t_recover}
.param t_plateau_end={t_plateau + t_hold}
.param t_top={t_plateau_end + (vdd - v_plateau)/rate}
.param t_dip_end={t_top + 0.2m}
.csparam t_dip={t_dip}
.csparam t_plateau={t_plateau}
.csparam t_plateau_end={t_plateau_end}
.csparam t_dip_end={t_dip_end}
vdip supply_dip 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} {v_dip} {t_up} {v_dip}
+ {t_plateau} {v_plateau} {t_plateau_end} {v_plateau} {t_top} {vdd})
rdip supply_dip vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran rising_v find v(vdd) when v(rst_n)=0.5 rise=1 from=$&t_turn
let plateau = rising_v - 0.02
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "rising_v = $&rising_v" >> events.txt
echo "plateau_v = $&plateau" >> events.txt

* second run from the dip source
* The plateau level is a parameter, so it takes reset, and reset undoes any alter made before it.
alterparam v_plateau = $&plateau
reset
alter rsupply r=1e12
alter rdip r=10
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap)
tran 1u $&t_dip_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap)
echo "t_dip = $&t_dip" >> events.txt
echo "t_plateau = $&t_plateau" >> events.txt
echo "t_plateau_end = $&t_plateau_end" >> events.txt
echo "t_dip_end = $&t_dip_end" >> events.txt
.endc

.end
