* DEEP DIPS TO V_DIP
* The first run measures the rising threshold on a 0.2 V/ms triangle. The second powers up in 100 us
* and dips to v_dip four times with 10 us edges: held 50 or 500 us, and back to vdd in 100 us or 1 ms.
* Reset must not release below the rising threshold after any of them. The deck sets v_dip.
* Dips are 2 ms apart, so each starts from the state of a power-up 2 ms earlier. At ss_cold the hold
* and both timers are flat within 1 ms of the supply coming back, but mem charges through a diode and
* still rises by about 15 mV each time the wait doubles. At tt all of them are flat within 0.2 ms.
.param v_top={vdd}
.include benches/thresholds.inc
.param t_edge=10u t_short=50u t_long=500u t_fast=100u t_slow=1m t_settle=2m
.param t1={t_ramp + t_settle}
.param t2={t1 + t_edge + t_short + t_fast + t_settle}
.param t3={t2 + t_edge + t_short + t_slow + t_settle}
.param t4={t3 + t_edge + t_long + t_fast + t_settle}
.param t_dips_end={t4 + t_edge + t_long + t_slow + t_settle}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t_dips_end={t_dips_end}
.csparam v_dip={v_dip} t_short={t_short} t_long={t_long} t_fast={t_fast} t_slow={t_slow}
vdip supply_dip 0 pwl(0 0 {t_ramp} {vdd}
+ {t1} {vdd} {t1 + t_edge} {v_dip} {t1 + t_edge + t_short} {v_dip} {t1 + t_edge + t_short + t_fast} {vdd}
+ {t2} {vdd} {t2 + t_edge} {v_dip} {t2 + t_edge + t_short} {v_dip} {t2 + t_edge + t_short + t_slow} {vdd}
+ {t3} {vdd} {t3 + t_edge} {v_dip} {t3 + t_edge + t_long} {v_dip} {t3 + t_edge + t_long + t_fast} {vdd}
+ {t4} {vdd} {t4 + t_edge} {v_dip} {t4 + t_edge + t_long} {v_dip} {t4 + t_edge + t_long + t_slow} {vdd})
rdip supply_dip vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran rising_v find v(vdd) when v(rst_n)=0.5 rise=1 from=$&t_turn
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "rising_v = $&rising_v" >> events.txt

* dip windows: start, end, depth, hold, recovery
echo "dip = $&t1 $&t2 $&v_dip $&t_short $&t_fast" >> events.txt
echo "dip = $&t2 $&t3 $&v_dip $&t_short $&t_slow" >> events.txt
echo "dip = $&t3 $&t4 $&v_dip $&t_long $&t_fast" >> events.txt
echo "dip = $&t4 $&t_dips_end $&v_dip $&t_long $&t_slow" >> events.txt

* second run from the dip source
alter rsupply r=1e12
alter rdip r=10
save v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.kill) v(xramis.xout.mem) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.cmp)
* The step is held to 0.5 us because with 1 us the 0.15 V deck at tt and 70 C stopped with
* "timestep too small" in the npn13G2 of the divider, 0.14 ms into the last recovery.
tran 0.5u $&t_dips_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.kill) v(xramis.xout.mem) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.cmp)
.endc
