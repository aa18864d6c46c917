.subckt ramis_cmp vdd vss pd pbias inp inn out

* TAIL
xmts ts pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch, drop of a few mV
xmtn ts pd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; pulls ts low so the tail is reverse-biased in power-down
xmt1 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmt2 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmt3 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmt4 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmt5 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmt6 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xccs cs vss cap_cmim w=36u l=36u  ; 2 pF sets the slew of cs and with it the kick into inn

* HOLD
* cs is held at vref plus the VSG of a small copy of the inn side, run at the pair's current
* density. Its current is set by gate tunnelling, which changes about 5 times from ss_cold to tt
* and 25 times to ff_hot, against two to four decades for a zero-VGS leakage. The hold stays on
* when pd falls, so release does not step cs. After a fast fall of the supply, keep lags and the
* hold pauses for several hundred us at ss_cold, while the 2 pF keeps cs at its level.
xmhd keep keep vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror diode, same length as the output
xmht keep vss keep keep sg13_lv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 25 um2 of gate tunnels 0.17 nA at ss_cold
xmho cs keep vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; eight times the diode, 1.4 nA at ss_cold
xmhr vss inn cs cs sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; W/L of a pair side over 19, for its density at ss_cold

* INPUT PAIR, OWN WELL AT CS
xm1a d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm1b d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm1c d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm1d d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm2a d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm2b d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm2c d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset
xm2d d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 um2 per side for offset

* CASCODES
* Both gates at pd cut the pair's drains in power-down, so only the hold sets cs. Bulks at vdd
* keep the lifted o1 from forward-biasing a junction into the pair well.
xmc1 o1 pd d1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; wide for a low VSG, small gate against pd kick
xmc2 n2 pd d2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; matches xmc1

* MIRROR
xm3a n2 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 um2 per side for offset
xm3b n2 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 um2 per side for offset
xm4a o1 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 um2 per side for offset
xm4b o1 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 um2 per side for offset

* SECOND STAGE
xm7 out o1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; narrow, so o1 trips above the mirror knee
xmls ls pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch, drop of a few mV
xml1 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xml2 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xml3 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source

* HYSTERESIS
* While out is low, a quarter of a unit source is fed into o1, so inp must rise 2 to 3 mV further
* above inn before out goes high. The falling trip, which sets falling_threshold, moves by 1 mV at
* most. The switch is placed on the supply side, so out's swing couples into hs and not into o1.
xmhw hs out ls vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, so it stays off until out has fallen well below ls
xmhs o1 pbias hs vdd sg13_lv_pmos w=0.6u l=10u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; quarter of a unit, about 2.5 nA

* POWER-DOWN STATE
xmpn n2 pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; turns the mirror off
xmpo vdd pd o1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; lifts o1 so out stays low
.ends
