RAMIS reset on a rippled supply, 0.2 V/ms through both thresholds

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* A 100 us power-up, then vdd until the ready timer has released reset at ss_cold and 0 C (0.22 ms).
* The supply then falls in 20 us to v_slow, 60 mV above the highest falling threshold of the
* mismatch samples (1.011 V), and runs at 0.2 V/ms down to v_low, at 1 V/ms back up to v_climb,
* below the lowest rising threshold of the corners (1.029 V) by more than the ripple, and at
* 0.2 V/ms up to v_slow, above the highest (1.047 V). The 30 mV peak to peak of 200 kHz ripple
* runs from t_ready on.
.param t_ramp=100u t_ready=0.3m t_fast=20u t_hold=50u rate=200 fast=1000
.param v_slow=1.07 v_low=0.95 v_climb=1.0 ripple=15m f_ripple=200k
.param t_slow={t_ready + t_fast}
.param t_turn={t_slow + (v_slow - v_low)/rate}
.param t_climb={t_turn + (v_climb - v_low)/fast}
.param t_top={t_climb + (v_slow - v_climb)/rate}
.param t_end={t_top + t_hold}
.csparam t_slow={t_slow}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vsup supply_ramp 0 pwl(0 0 {t_ramp} {vdd} {t_ready} {vdd} {t_slow} {v_slow} {t_turn} {v_low} {t_climb} {v_climb}
+ {t_top} {v_slow})
vripple supply supply_ramp sin(0 {ripple} {f_ripple} {t_ready})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.ok)
tran 0.5u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.cmp) v(xramis.xout.okraw) v(xramis.ok)
echo "t_slow = $&t_slow" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
.endc

.end
