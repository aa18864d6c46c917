* POWER-UP, THEN THE SLOW THRESHOLD WINDOW
* The window ramp runs 4 times slower than the power-up ramp and crosses only 0.94 V to vdd,
* after a dip to 0.9 V that asserts reset.
.param rate={vdd/t_ramp}
.param t_ramp_end={t_ramp + t_hold}
.param t_dip={t_ramp_end + 50u}
.param t_window={t_dip + 50u}
.param t_window_end={t_window + (vdd - 0.94)/(rate/4)}
.csparam t_ramp_end={t_ramp_end}
.csparam t_window={t_window}
.csparam t_window_end={t_window_end}
.csparam t_step={t_step}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_ramp_end} {vdd} {t_dip} 0.9 {t_window - 10u} 0.9
+ {t_window} 0.94 {t_window_end} {vdd})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran $&t_step $&t_window_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n)
echo "t_ramp_end = $&t_ramp_end" > events.txt
echo "t_window = $&t_window" >> events.txt
echo "t_window_end = $&t_window_end" >> events.txt
.endc
