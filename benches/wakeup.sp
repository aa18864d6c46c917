RAMIS wake-up after power-down, at vdd and at 0.9 V

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* pd is held for over 1 ms before each release, so the kicks of entering power-down have decayed.
.param t_ramp=100u t_wake=1.5m t_window=150u v_low=0.9
.param t_sleep={t_wake + t_window}
.param t_dip={t_sleep + 50u}
.param t_wake_low={t_dip + 1.1m}
.param t_end={t_wake_low + t_window}
.csparam t_wake={t_wake}
.csparam t_wake_end={t_sleep}
.csparam t_wake_low={t_wake_low}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + 10u} {v_low})
vpd pd_drive 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake + 10n} 0 {t_sleep} 0 {t_sleep + 10n} {vdd}
+ {t_dip} {vdd} {t_dip + 10u} {v_low} {t_wake_low} {v_low} {t_wake_low + 10n} 0)

.control
save v(vdd) v(rst_n)
tran 0.1u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n)
echo "t_wake = $&t_wake" > events.txt
echo "t_wake_end = $&t_wake_end" >> events.txt
echo "t_wake_low = $&t_wake_low" >> events.txt
echo "t_wake_low_end = $&t_end" >> events.txt
.endc

.end
