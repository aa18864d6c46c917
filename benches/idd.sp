RAMIS supply current, active and in power-down

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The supply current is read at the source. The rst_n load draws only its leakage in both windows.
.param t_ramp=100u t_active=1.5m t_window=0.5m t_settle=0.5m
.param t_sleep={t_active + t_window}
.param t_pd={t_sleep + t_settle}
.param t_end={t_pd + t_window}
.csparam t_active={t_active}
.csparam t_active_end={t_sleep}
.csparam t_pd={t_pd}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd})
vpd pd_drive 0 pwl(0 0 {t_sleep} 0 {t_sleep + 10n} {vdd})

.control
save i(vsup)
tran 1u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
let idd = -i(vsup)
wrdata wave.txt idd
echo "t_active = $&t_active" > events.txt
echo "t_active_end = $&t_active_end" >> events.txt
echo "t_pd = $&t_pd" >> events.txt
echo "t_pd_end = $&t_end" >> events.txt
.endc

.end
