* THRESHOLD TRIANGLE
* A 100 us power-up to v_top, then down to 0.9 V and back up to v_end. The ramp runs at the deck's
* rate from v_band down to v_floor, where the falling threshold can lie, and from v_climb up, where
* the rising one can, and at 1 V/ms elsewhere. At ss_cold and 0 C the ready timer releases reset
* 0.22 ms into the run, so the falling leg starts at 0.5 ms. The deck sets rate and v_top.
.param t_ramp=100u t_fall=0.5m fast=1000 v_band=1.08 v_floor=0.92 v_low=0.9 v_climb=0.94 v_end=1.13
.param t_band={t_fall + (v_top - v_band)/fast}
.param t_floor={t_band + (v_band - v_floor)/rate}
.param t_turn={t_floor + (v_floor - v_low)/fast}
.param t_climb={t_turn + (v_climb - v_low)/fast}
.param t_end={t_climb + (v_end - v_climb)/rate}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {v_top} {t_fall} {v_top} {t_band} {v_band} {t_floor} {v_floor} {t_turn} {v_low}
+ {t_climb} {v_climb} {t_end} {v_end})
