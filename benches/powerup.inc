* POWER-UP, THEN THE SLOW THRESHOLD WINDOW
* The window ramp runs 4 times slower than the power-up ramp and crosses only 0.94 to 1.13 V,
* where the rising threshold can lie, after a dip to 0.9 V that asserts reset. The deck's t_hold at
* vdd covers the ready timer, which releases reset 0.22 ms into a 100 us power-up at ss_cold and 0 C.
.param rate={vdd/t_ramp}
.param t_ramp_end={t_ramp + t_hold}
.param t_dip={t_ramp_end + 50u}
.param t_window={t_dip + 50u}
.param v_window_end=1.13
.param t_window_end={t_window + (v_window_end - 0.94)/(rate/4)}
.csparam t_ramp_end={t_ramp_end}
.csparam t_window={t_window}
.csparam t_window_end={t_window_end}
.csparam t_step={t_step}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_ramp_end} {vdd} {t_dip} 0.9 {t_window - 10u} 0.9
+ {t_window} 0.94 {t_window_end} {v_window_end})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rdone) v(xramis.xout.okraw)
tran $&t_step $&t_window_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.hold) v(xramis.xout.rdone) v(xramis.xout.okraw)
echo "t_ramp_end = $&t_ramp_end" > events.txt
echo "t_window = $&t_window" >> events.txt
echo "t_window_end = $&t_window_end" >> events.txt
.endc
