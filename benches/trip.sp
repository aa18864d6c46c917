RAMIS trip points on a 0.1 V/ms triangle

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
.param rate=100 v_top={vdd}
.include benches/triangle.inc
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp)
tran 2u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(rst_n) v(xramis.vref) v(xramis.vdiv) v(xramis.cmp)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
.endc

.end
