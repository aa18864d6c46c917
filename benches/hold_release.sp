RAMIS low-supply hold release on power-up ramps of 10 us to 10 ms

.include cells/ramis.spice
.include benches/fixture.inc

* STIMULUS
* The first run measures the falling threshold on a 0.2 V/ms triangle. Each later run powers up
* from 0 to vdd in 10 us, 100 us, 1 ms or 10 ms, and stops once the supply is 60 mV above that
* threshold, past the rising threshold at every corner. The hold must have released by then.
.param v_top={vdd}
.include benches/thresholds.inc
.param t_rise=10u
.csparam v_full={vdd}
vramp supply_ramp 0 pwl(0 0 {t_rise} {vdd})
rramp supply_ramp vdd 1e12
vpd pd_drive 0 0

.control
save v(vdd) v(rst_n)
tran 2u $&t_end 0 0.5u
meas tran falling_v find v(vdd) when v(rst_n)=0.5 fall=1 from=$&t_fall
let stop_share = (falling_v + 0.06)/v_full
set stop_share = $&stop_share
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(vdd) v(rst_n)
echo "t_fall = $&t_fall" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "falling_v = $&falling_v" >> events.txt

* one run for each ramp
* The ramp time is a parameter, so it takes reset, and reset undoes any alter made before it.
set index = 0
foreach t_rise 1e-05 1e-04 1e-03 1e-02
  alterparam t_rise = $t_rise
  reset
  alter rsupply r=1e12
  alter rramp r=10
  let index = $index + 1
  let t_stop = $t_rise * $stop_share
  let t_print = $t_rise / 2000
  set index = $&index
  set t_stop = $&t_stop
  set t_print = $&t_print
  save v(vdd) v(xramis.xout.hold) v(xramis.xout.hsense)
  tran $t_print $t_stop 0 0.5u
  wrdata ramp{$index}.txt v(vdd) v(xramis.xout.hold) v(xramis.xout.hsense)
  echo "ramp = $t_rise $t_stop" >> events.txt
end
.endc

.end
