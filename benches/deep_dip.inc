* DEEP DIPS TO V_DIP
* The first run measures the rising threshold on a 0.2 V/ms triangle. The second powers up in 100 us
* and dips to v_dip four times with 10 us edges, held 50 or 500 us. Each dip comes back in 100 us or
* 1 ms to 20 mV below that threshold and rests there, where reset must stay asserted, then climbs at
* the triangle's slope to 10 mV above it and goes on to vdd in 25 us. The deck sets v_dip.
* Each rest is about twice the slowest restart. At ss_cold the ready timer ends 0.23 ms into the rest
* after a 100 us recovery and 0.09 ms into it after a 1 ms one, and with the rest 20 mV above the
* threshold reset released 40 us after that, so the rests are 0.5 and 0.25 ms.
* Dips are 0.1 ms apart at vdd, and the first comes 0.28 ms after the power-up release at ss_cold.
* There rcap is within 1 mV of its final level 75 us after vdd is reached (8 mV short at the first
* dip), and vref after 12 us.
* mem and hsense charge slowly and do not settle. mem starts each dip near 1.01 V, against 1.08 V
* after 2 ms at vdd, which only weakens kill (0.88 against 0.89 V in the dips to 0.3 V), and kill
* still empties hsense and both timers in every dip. At tt and 70 C mem is flat 35 us after vdd is
* reached.
.param v_top={vdd}
.include benches/thresholds.inc
.param v_plateau=1.0 v_above=0.03 t_edge=10u t_short=50u t_long=500u t_fast=100u t_slow=1m
.param t_first=0.4m t_rest_fast=0.5m t_rest_slow=0.25m t_top=25u t_settle=0.1m
.param t_rise={v_above/rate}
.param t1={t_ramp + t_first}
.param p1={t1 + t_edge + t_short + t_fast}
.param q1={p1 + t_rest_fast}
.param t2={q1 + t_rise + t_top + t_settle}
.param p2={t2 + t_edge + t_short + t_slow}
.param q2={p2 + t_rest_slow}
.param t3={q2 + t_rise + t_top + t_settle}
.param p3={t3 + t_edge + t_long + t_fast}
.param q3={p3 + t_rest_fast}
.param t4={q3 + t_rise + t_top + t_settle}
.param p4={t4 + t_edge + t_long + t_slow}
.param q4={p4 + t_rest_slow}
.param t_dips_end={q4 + t_rise + t_top}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t_dips_end={t_dips_end}
.csparam p1={p1} p2={p2} p3={p3} p4={p4} q1={q1} q2={q2} q3={q3} q4={q4}
.csparam v_dip={v_dip} t_short={t_short} t_long={t_long} t_fast={t_fast} t_slow={t_slow}
vdip supply_dip 0 pwl(0 0 {t_ramp} {vdd}
+ {t1} {vdd} {t1 + t_edge} {v_dip} {t1 + t_edge + t_short} {v_dip} {p1} {v_plateau} {q1} {v_plateau}
+ {q1 + t_rise} {v_plateau + v_above} {q1 + t_rise + t_top} {vdd}
+ {t2} {vdd} {t2 + t_edge} {v_dip} {t2 + t_edge + t_short} {v_dip} {p2} {v_plateau} {q2} {v_plateau}
+ {q2 + t_rise} {v_plateau + v_above} {q2 + t_rise + t_top} {vdd}
+ {t3} {vdd} {t3 + t_edge} {v_dip} {t3 + t_edge + t_long} {v_dip} {p3} {v_plateau} {q3} {v_plateau}
+ {q3 + t_rise} {v_plateau + v_above} {q3 + t_rise + t_top} {vdd}
+ {t4} {vdd} {t4 + t_edge} {v_dip} {t4 + t_edge + t_long} {v_dip} {p4} {v_plateau} {q4} {v_plateau}
+ {q4 + t_rise} {v_plateau + v_above} {q4 + t_rise + t_top} {vdd})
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
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.xout.hold) v(xramis.xout.kill)
+ v(xramis.xout.mem) v(xramis.xout.rcap) v(xramis.xout.wcap)
tran 1u $&t_dips_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.xout.hold) v(xramis.xout.kill)
+ v(xramis.xout.mem) v(xramis.xout.rcap) v(xramis.xout.wcap)

* dips: start, rest, end of rest, end, depth, hold, recovery
echo "dip = $&t1 $&p1 $&q1 $&t2 $&v_dip $&t_short $&t_fast" >> events.txt
echo "dip = $&t2 $&p2 $&q2 $&t3 $&v_dip $&t_short $&t_slow" >> events.txt
echo "dip = $&t3 $&p3 $&q3 $&t4 $&v_dip $&t_long $&t_fast" >> events.txt
echo "dip = $&t4 $&p4 $&q4 $&t_dips_end $&v_dip $&t_long $&t_slow" >> events.txt
.endc
