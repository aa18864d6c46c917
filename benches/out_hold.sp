ramis_out with ramis_bias: reset held at power-up by the hold and the timers alone

* STIMULUS
* The comparator input reads "supply good" through 100 kohm from the start, so only the low-supply
* hold and the two timers keep rst_n low while the supply ramps from 0 to vdd in 100 us and in
* 10 ms. A pd pulse follows each ramp once the timers have run, and rst_n must come back only
* after the wake-up timer.
.param t_rise=100u t_settle=0.4m t_pd_len=50u t_after=0.1m
.param t_pd={t_rise + t_settle}
.param t_pd_end={t_pd + t_pd_len}
.param t_stop={t_pd_end + t_after}
vsup supply 0 pwl(0 0 {t_rise} {vdd})
rsup supply vdd 10
vpd pd_drive 0 pwl(0 0 {t_pd} 0 {t_pd + 10n} {vdd} {t_pd_end} {vdd} {t_pd_end + 10n} 0)
rpd pd_drive pd 1k

xbias vdd 0 pd pbias ramis_bias
rcmp vdd cmp 100k
xout vdd 0 pd pbias cmp ok rst_n sleep ramis_out

* RST_N LOAD
xload_cap rst_n 0 cap_cmim w=25.8u l=25.8u
xload_n load_out rst_n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_p load_out rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
* The ramp time is a parameter, so it takes reset, and reset undoes any alter made before it.
set wr_singlescale
set wr_vecnames
set index = 0
echo "release_level = 0.5" > events.txt
foreach t_rise 1e-04 1e-02
  alterparam t_rise = $t_rise
  reset
  let index = $index + 1
  let t_print = $t_rise / 2000
  let t_pd = $t_rise + 0.4m
  let t_pd_end = t_pd + 50u
  let t_stop = t_pd_end + 0.1m
  set index = $&index
  set t_print = $&t_print
  set t_stop = $&t_stop
  set t_pd = $&t_pd
  set t_pd_end = $&t_pd_end
  save v(vdd) v(pd) v(rst_n) v(xout.hold) v(xout.rdone) v(xout.wdone)
  tran $t_print $t_stop 0 0.5u
  wrdata ramp{$index}.txt v(vdd) v(pd) v(rst_n) v(xout.hold) v(xout.rdone) v(xout.wdone)
  echo "ramp = $t_rise $t_pd $t_pd_end $t_stop" >> events.txt
end
.endc

.end
