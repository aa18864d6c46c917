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

* KEEPER
* Always on, so cs has a defined level in power-down while pbias is at vdd.
xmk1 cs vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; zero-VGS leakage, about 0.6 nA for both at tt
xmk2 cs vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; zero-VGS leakage, about 0.6 nA for both at tt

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
* The inp-side gate at pd isolates o1 in power-down. The inn-side gate at vss
* lets the keeper current flow through the vref side, so cs stays near vref
* plus one VSG. Bulks at vdd keep the lifted o1 from forward-biasing a junction
* into the pair well.
xmc1 o1 pd d1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; wide for a low VSG, small gate against pd kick
xmc2 n2 vss d2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; matches xmc1, always on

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

* POWER-DOWN STATE
xmpn n2 pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; turns the mirror off
xmpo vdd pd o1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; lifts o1 so out stays low
.ends
