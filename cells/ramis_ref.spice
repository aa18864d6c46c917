.subckt ramis_ref vdd vss vref

* STACKED PAIR
* M1 short strips: the largest halo threshold; four strips keep IC below 0.1 at ff_hot
xm1_0 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_1 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_2 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_3 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* M2 narrow fingers at 0.5u: width term tracks M1 over corners; 72 squares set vref near 200 mV
xm2_0 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_1 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_2 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_3 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_4 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_5 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_6 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_7 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_8 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_9 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_10 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_11 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_12 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_13 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_14 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_15 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_16 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_17 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_18 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_19 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_20 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_21 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_22 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u
xm2_23 x x vref vss sg13_lv_nmos w=1.5u l=0.5u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u

* LEAKAGE SOURCE AND CASCODE
* M3 110u/2u at zero Vgs: 0.5 nA at ss 0 C, about 11 nA at tt 27 C
xm3_0 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_1 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_2 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_3 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_4 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_5 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_6 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_7 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_8 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_9 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_10 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* M4 4.2 times M3 width: sets about 50 mV across M3 so it stays saturated
xm4_0 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_1 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_2 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_3 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_4 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_5 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_6 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_7 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_8 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_9 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_10 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_11 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_12 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_13 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_14 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_15 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_16 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_17 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_18 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_19 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_20 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_21 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_22 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_23 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_24 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_25 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_26 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_27 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_28 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_29 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_30 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_31 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_32 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_33 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_34 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_35 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_36 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_37 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_38 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_39 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_40 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_41 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_42 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_43 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_44 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_45 vdd x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* START-UP
* The kick node is sensed from x, not vref. The load gate couples vref well above its
* final value on a fast supply edge, which would switch a vref-sensed start-up off early.
* mu: zero-Vgs pull-up, 1/44 of M3 width so it tracks M3 leakage
xmu vdd kick kick vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* mn: one M1 strip, sinks a quarter of the bias once x is up, ten times mu
xmn kick x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ms: long and narrow, drives x with 0.1 to 1 uA while kick is high, negative Vgs after
xms vdd kick x vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ck: lifts kick with a fast supply edge
xck vdd kick cap_cmim w=10u l=10u
.ends
