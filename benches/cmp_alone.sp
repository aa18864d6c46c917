RAMIS comparator alone, slow triangle through vref with seeded input noise

* SUPPLY AND CONTROL
vsup supply 0 {vdd}
rsupply supply vdd 10
rpd 0 pd 1k

* BIAS
* Stands for ramis_bias: its unit diode at the 10 nA that bias_start gives at tt, with the
* same 150 fF to vdd.
xbias_diode pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibias pbias 0 dc {i_bias}
xbias_cap pbias vdd cap_cmim w=10u l=10u

* INPUTS
* inn sits at the typical vref behind the reference's output resistance at tt, and inp behind
* the tap's. inp climbs 20 mV above inn and falls back at 42 mV/ms, the tap's slope under the
* 200 V/s supply triangle of cmp_stability. The noise is the largest input_noise figure of the
* reference and divider (356 uV at ss_cold), used at every corner, in 2 us steps, which is flat
* to about the 200 kHz where that spectrum falls. It sits behind the reference's resistance, as
* the reference's own noise does in the macro.
.param i_bias=10n v_ref=0.21 swing=20m rate=42 noise_sd=356u noise_step=2u r_ref=2.9Meg r_tap=1.6Meg
.param t_start=100u t_turn={t_start + 2*swing/rate} t_end={t_turn + 2*swing/rate}
.csparam t_start={t_start}
.csparam t_turn={t_turn}
.csparam t_end={t_end}
vinn level 0 {v_ref}
vnoise inn_source level dc 0 trrandom(2 {noise_step} 0 {noise_sd} 0)
rinn inn_source inn {r_ref}
vramp inp_source 0 pwl(0 {v_ref - swing} {t_start} {v_ref - swing} {t_turn} {v_ref + swing} {t_end} {v_ref - swing})
rinp inp_source inp {r_tap}

* COMPARATOR
xcmp vdd 0 pd pbias inp inn out ramis_cmp

.include benches/schmitt_load.inc

.option method=gear maxord=2
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) v(xcmp.o1) v(xcmp.cs)
tran 1u $&t_end 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(inp) v(inn) v(out) v(xcmp.o1) v(xcmp.cs)
echo "t_start = $&t_start" > events.txt
echo "t_turn = $&t_turn" >> events.txt
echo "t_end = $&t_end" >> events.txt
echo "crossings = 2" >> events.txt
.endc

.end
