RAMIS recovery from a deep supply dip

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the rising threshold on a 0.2 V/ms triangle. The second dips the supply to
* 0.3 V for 50 us and brings it back in 100 us, and reset must not release below that threshold.
.param v_top={vdd}
.include benches/thresholds.inc
.param v_dip=0.3 t_dip_hold=50u t_recover=100u t_dip=1.5m
.param t_up={t_dip + 10u + t_dip_hold}
.param t_dip_end={t_up + t_recover + 1m}
.csparam t_dip={t_dip}
.csparam t_dip_end={t_dip_end}
vdip supply_dip 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} {v_dip} {t_up} {v_dip}
+ {t_up + t_recover} {vdd})
rdip supply_dip vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran rising_v find v(vdd) when v(rst_n)=0.5 rise=1 from=$&t_turn
echo "rising_v = $&rising_v" > events.txt
echo "t_dip = $&t_dip" >> events.txt
echo "t_dip_end = $&t_dip_end" >> events.txt

* second run from the dip source
alter rsupply r=1e12
alter rdip r=10
tran 1u $&t_dip_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n)
.endc

.end
