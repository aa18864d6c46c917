RAMIS recovery from a deep supply dip

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the rising threshold on a leg as steep as the recovery, after a 0.2 V/ms
* fall to 0.9 V, so the comparator and timer delays are the same in both. The second dips the
* supply to 0.3 V for 50 us and brings it back in 100 us, and reset must not release below that
* threshold.
.param v_dip=0.3 t_dip_hold=50u t_recover=100u t_dip=1.5m
.param t_ramp=100u t_fall=1.5m rate=200 v_low=0.9
.param t_turn={t_fall + (vdd - v_low)/rate}
.param t_end={t_turn + (vdd - v_low)*t_recover/(vdd - v_dip)}
.param t_up={t_dip + 10u + t_dip_hold}
.param t_dip_end={t_up + t_recover + 1m}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
.csparam t_dip={t_dip}
.csparam t_dip_end={t_dip_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_turn} {v_low} {t_end} {vdd} {t_end + 0.2m} {vdd})
vdip supply_dip 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} {v_dip} {t_up} {v_dip}
+ {t_up + t_recover} {vdd})
rdip supply_dip vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
let t_stop = t_end + 2e-4
tran 2u $&t_stop 0 0.5u
meas tran rising_v find v(vdd) when v(rst_n)=0.5 rise=1 from=$&t_turn
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "rising_v = $&rising_v" >> events.txt
echo "t_dip = $&t_dip" >> events.txt
echo "t_dip_end = $&t_dip_end" >> events.txt

* second run from the dip source
alter rsupply r=1e12
alter rdip r=10
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap)
tran 1u $&t_dip_end 0 0.5u
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rcap) v(xramis.xout.wcap)
.endc

.end
