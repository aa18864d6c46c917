RAMIS wake-up after power-down, at vdd, at 0.9 V and just below the falling threshold

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the falling threshold on a 0.2 V/ms triangle. The second releases pd
* three times: at vdd, at 0.9 V, and 20 mV below that threshold, where reset must stay asserted.
* pd is held for over 1 ms before each release, so the kicks of entering power-down have decayed.
.param v_top={vdd}
.include benches/thresholds.inc
vpd pd_drive 0 0

.param t_wake=1.5m t_window=150u v_wake_low=0.9 v_near=0.98
.param t_sleep={t_wake + t_window}
.param t_dip={t_sleep + 50u}
.param t_wake_low={t_dip + 1.1m}
.param t_sleep_low={t_wake_low + t_window}
.param t_rise={t_sleep_low + 50u}
.param t_wake_near={t_rise + 1.1m}
.param t_wake_near_end={t_wake_near + t_window}
.csparam t_wake={t_wake}
.csparam t_wake_end={t_sleep}
.csparam t_wake_low={t_wake_low}
.csparam t_wake_low_end={t_sleep_low}
.csparam t_wake_near={t_wake_near}
.csparam t_wake_near_end={t_wake_near_end}
vwake supply_wake 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} {v_wake_low}
+ {t_rise} {v_wake_low} {t_rise + 10u} {v_near})
rwake supply_wake vdd 1e12
vpdw pd_wake 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake + 10n} 0 {t_sleep} 0 {t_sleep + 10n} {vdd}
+ {t_dip} {vdd} {t_dip + 10u} {v_wake_low} {t_wake_low} {v_wake_low} {t_wake_low + 10n} 0
+ {t_sleep_low} 0 {t_sleep_low + 10n} {v_wake_low} {t_rise} {v_wake_low} {t_rise + 10u} {v_near}
+ {t_wake_near} {v_near} {t_wake_near + 10n} 0)
rpdw pd_wake pd 1e12

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran falling_v find v(vdd) when v(rst_n)=0.5 fall=1 from=$&t_fall
let near = falling_v - 0.02
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "falling_v = $&falling_v" >> events.txt
echo "near_v = $&near" >> events.txt

* second run from the wake-up sources
* The near level is a parameter, so it takes reset, and reset undoes any alter made before it.
alterparam v_near = $&near
reset
alter rsupply r=1e12
alter rwake r=10
alter rpd r=1e12
alter rpdw r=1k
save v(vdd) v(rst_n) v(pd) v(xramis.cmp) v(xramis.sleep) v(xramis.xout.wcap) v(xramis.xout.rdone)
tran 0.1u $&t_wake_near_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(pd) v(xramis.cmp) v(xramis.sleep) v(xramis.xout.wcap) v(xramis.xout.rdone)
echo "t_wake = $&t_wake" >> events.txt
echo "t_wake_end = $&t_wake_end" >> events.txt
echo "t_wake_low = $&t_wake_low" >> events.txt
echo "t_wake_low_end = $&t_wake_low_end" >> events.txt
echo "t_wake_near = $&t_wake_near" >> events.txt
echo "t_wake_near_end = $&t_wake_near_end" >> events.txt
.endc

.end
