RAMIS function: power-up, brown-out dip, deep dip, power-down cycle

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* Reset must be low from 0.6 V until 0.95 V, the lowest rising threshold that the specification allows,
* and high once the ready timer has had 1 ms at vdd. Windows below 0.6 V are not judged.
.param t_ramp=1m t_ready=1m
.param t_dip={t_ramp + t_ready + 0.5m} t_dip_hold=200u
.param t_deep={t_dip + 0.5m} t_deep_hold=50u t_recover=100u
.param t_deep_up={t_deep + 10u + t_deep_hold}
.param t_sleep={t_deep_up + t_recover + t_ready + 0.15m} t_sleep_hold=1.1m
.param t_wake={t_sleep + t_sleep_hold}
.param t_end={t_wake + 0.2m}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} 0.9 {t_dip + 10u + t_dip_hold} 0.9
+ {t_dip + 20u + t_dip_hold} {vdd} {t_deep} {vdd} {t_deep + 10u} 0.3 {t_deep_up} 0.3
+ {t_deep_up + t_recover} {vdd})
vpd pd_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep + 10n} {vdd} {t_wake} {vdd} {t_wake + 10n} 0)

* EXPECTED RESET
.csparam w1={0.6/vdd*t_ramp}
.csparam w2={0.95/vdd*t_ramp}
.csparam w3={t_ramp + t_ready}
.csparam w4={t_dip}
.csparam w5={t_dip + 20u}
.csparam w6={t_dip + 10u + t_dip_hold}
.csparam w7={t_dip + 20u + t_dip_hold + 0.1m}
.csparam w8={t_deep}
.csparam w9={t_deep + 20u}
.csparam w10={t_deep_up + t_recover*(0.95 - 0.3)/(vdd - 0.3)}
.csparam w11={t_deep_up + t_recover + t_ready}
.csparam w12={t_sleep}
.csparam w13={t_sleep + 1u}
.csparam w14={t_wake}
.csparam w15={t_wake + 30u}
.csparam t_end={t_end}

.control
save v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.xout.okraw) v(xramis.vref) v(xramis.vdiv) v(xramis.xout.hsense) v(xramis.xout.kill)
tran 1u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.xout.okraw) v(xramis.vref) v(xramis.vdiv) v(xramis.xout.hsense) v(xramis.xout.kill)
echo "window = $&w1 $&w2 0" > events.txt
echo "window = $&w3 $&w4 1" >> events.txt
echo "window = $&w5 $&w6 0" >> events.txt
echo "window = $&w7 $&w8 1" >> events.txt
echo "window = $&w9 $&w10 0" >> events.txt
echo "window = $&w11 $&w12 1" >> events.txt
echo "window = $&w13 $&w14 0" >> events.txt
echo "window = $&w15 $&t_end 1" >> events.txt
.endc

.end
