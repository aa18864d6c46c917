RAMIS function: power-up, brown-out dip, deep dip, power-down cycle

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the thresholds on a 0.2 V/ms triangle. In the second, reset must be low from
* 0.6 V until the supply reaches that rising threshold, and high from 0.4 ms after the supply is back
* at vdd. Windows below 0.6 V are not judged.
.param v_top={vdd}
.include benches/thresholds.inc
vpd pd_drive 0 0

* At ss_cold and 0 C reset releases at the top of the 1 ms ramp and 0.17 ms after the deep dip has
* recovered, well within t_ready.
.param t_up=1m t_ready=0.4m
.param t_dip={t_up + t_ready + 0.2m} t_dip_hold=200u
.param t_deep={t_dip + 0.4m} t_deep_hold=50u t_recover=100u
.param t_deep_up={t_deep + 10u + t_deep_hold}
.param t_sleep={t_deep_up + t_recover + t_ready + 0.15m} t_sleep_hold=0.5m
.param t_wake={t_sleep + t_sleep_hold}
.param t_stop={t_wake + 0.1m}
vfunc supply_func 0 pwl(0 0 {t_up} {vdd} {t_dip} {vdd} {t_dip + 10u} 0.9 {t_dip + 10u + t_dip_hold} 0.9
+ {t_dip + 20u + t_dip_hold} {vdd} {t_deep} {vdd} {t_deep + 10u} 0.3 {t_deep_up} 0.3
+ {t_deep_up + t_recover} {vdd})
rfunc supply_func vdd 1e12
vpdf pd_func 0 pwl(0 0 {t_sleep} 0 {t_sleep + 10n} {vdd} {t_wake} {vdd} {t_wake + 10n} 0)
rpdf pd_func pd 1e12

* EXPECTED RESET
* The two low windows that end at the rising threshold are found by the measurement.
.csparam w1={0.6/vdd*t_up}
.csparam w3={t_up + t_ready}
.csparam w4={t_dip}
.csparam w5={t_dip + 20u}
.csparam w6={t_dip + 10u + t_dip_hold}
.csparam w7={t_dip + 20u + t_dip_hold + 0.1m}
.csparam w8={t_deep}
.csparam w9={t_deep + 20u}
.csparam w11={t_deep_up + t_recover + t_ready}
.csparam w12={t_sleep}
.csparam w13={t_sleep + 1u}
.csparam w14={t_wake}
.csparam w15={t_wake + 30u}
.csparam t_stop={t_stop}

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

* second run from the function sources
reset
alter rsupply r=1e12
alter rfunc r=10
alter rpd r=1e12
alter rpdf r=1k
save v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.xout.okraw) v(xramis.vref) v(xramis.vdiv) v(xramis.xout.hsense) v(xramis.xout.kill)
tran 1u $&t_stop 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap) v(xramis.xout.okraw) v(xramis.vref) v(xramis.vdiv) v(xramis.xout.hsense) v(xramis.xout.kill)
echo "low_until_rising = $&w1" >> events.txt
echo "window = $&w3 $&w4 1" >> events.txt
echo "window = $&w5 $&w6 0" >> events.txt
echo "window = $&w7 $&w8 1" >> events.txt
echo "low_until_rising = $&w9" >> events.txt
echo "window = $&w11 $&w12 1" >> events.txt
echo "window = $&w13 $&w14 0" >> events.txt
echo "window = $&w15 $&t_stop 1" >> events.txt
.endc

.end
