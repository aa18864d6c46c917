RAMIS trip points on a 0.1 V/ms triangle

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
.param t_ramp=100u t_fall=1.5m rate=100 v_low=0.9
.param t_turn={t_fall + (vdd - v_low)/rate}
.param t_end={t_turn + (vdd - v_low)/rate}
.csparam t_fall={t_fall}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vsup supply 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_turn} {v_low} {t_end} {vdd})
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
.endc

.end
