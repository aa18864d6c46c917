.subckt ramis_ref vdd vss vref

* STACKED PAIR
* M1 two short devices in series: twice the gate area at the same W/L, so vref stays near 200 mV
* at a quarter of the mismatch; 1.2u strips track M2 over corners at this current density
xm1a_0 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_1 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_2 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_3 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_4 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_5 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_6 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1a_7 vref x w vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_0 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_1 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_2 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_3 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_4 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_5 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_6 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b_7 w x vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* M2 0.15u fingers at 0.5u: width term tracks M1 over corners; 396 squares set vref near 200 mV
xm2_0 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_1 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_2 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_3 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_4 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_5 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_6 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_7 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_8 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_9 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_10 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_11 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_12 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_13 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_14 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_15 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_16 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_17 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_18 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_19 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_20 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
xm2_21 x x vref vss sg13_lv_nmos w=9u l=0.5u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u

* LEAKAGE SOURCE AND CASCODES
* M3 140u/2u at zero Vgs: 0.75 nA at ss 0 C, about 14 nA at tt 27 C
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
xm3_11 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_12 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3_13 y x x vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* M4 4.3 times M3 width: sets about 45 mV across M3 so it stays saturated
xm4_0 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_1 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_2 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_3 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_4 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_5 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_6 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_7 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_8 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_9 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_10 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_11 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_12 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_13 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_14 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_15 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_16 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_17 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_18 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_19 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_20 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_21 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_22 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_23 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_24 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_25 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_26 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_27 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_28 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_29 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_30 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_31 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_32 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_33 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_34 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_35 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_36 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_37 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_38 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_39 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_40 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_41 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_42 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_43 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_44 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_45 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_46 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_47 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_48 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_49 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_50 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_51 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_52 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_53 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_54 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_55 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_56 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_57 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_58 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4_59 z x y vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* M5 gate at y, as wide as M4: takes the supply off the drain of M4, so the gate overlap
* current of the cascode flows into y, not x, and the line sensitivity stays low with the larger pair
xm5_0 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_1 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_2 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_3 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_4 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_5 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_6 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_7 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_8 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_9 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_10 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_11 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_12 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_13 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_14 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_15 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_16 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_17 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_18 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_19 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_20 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_21 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_22 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_23 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_24 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_25 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_26 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_27 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_28 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_29 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_30 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_31 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_32 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_33 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_34 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_35 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_36 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_37 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_38 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_39 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_40 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_41 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_42 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_43 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_44 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_45 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_46 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_47 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_48 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_49 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_50 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_51 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_52 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_53 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_54 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_55 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_56 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_57 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_58 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_59 vdd y z vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* START-UP
* The kick node is sensed from x, not vref. The load gate couples vref well above its
* final value on a fast supply edge, which would switch a vref-sensed start-up off early.
* mu: zero-Vgs pull-up, 1/44 of M3 width so it tracks M3 leakage
xmu vdd kick kick vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* mn: sinks a quarter of the bias once x is up, ten times mu; 0.18u rather than an M1 strip, so
* kick releases nearer the final x and the larger pair settles within 200 us at ss_cold
xmn kick x vss vss sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ms: long and narrow, drives x with 0.1 to 1 uA while kick is high, negative Vgs after
xms vdd kick x vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ck: lifts kick with a fast supply edge
xck vdd kick cap_cmim w=10u l=10u
.ends
