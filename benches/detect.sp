RAMIS fast detection, vdd to 0.85 V with a 1 us edge

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The step comes 0.5 ms into the run, once the ready timer has released reset at every corner.
.param t_ramp=100u t_step=0.5m t_edge=1u v_low=0.85
.param t_end={t_step + 60u}
.csparam t_step={t_step}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_step} {vdd} {t_step + t_edge} {v_low})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xout.okraw)
tran 0.1u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp) v(xramis.xout.okraw)
echo "t_step = $&t_step" > events.txt
.endc

.end
