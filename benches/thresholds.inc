* THRESHOLD TRIANGLE
* A 100 us power-up to v_top, then 0.2 V/ms down to 0.9 V and back. The deck sets v_top.
.param t_ramp=100u t_fall=1.5m rate=200 v_low=0.9
.param t_turn={t_fall + (v_top - v_low)/rate}
.param t_end={t_turn + (v_top - v_low)/rate}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {v_top} {t_fall} {v_top} {t_turn} {v_low} {t_end} {v_top})
