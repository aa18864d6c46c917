* Timestep too small with NaN at node vdd, trip at tt 70 C restarted at 2.50 ms as the Schmitt trigger flips
* Written from the signoff run folder of that run (header and cells) with its node voltages at 2.50 ms as .ic; not hand-written.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear maxord=1 reltol=1e-6 cshunt=1e-16 rshunt=1e14
.temp 70.0
.param vdd=1.2
* The cells of bench trip
* ramis_ref
.subckt ramis_ref vdd vss vref
xm1_0 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_1 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_2 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_3 vref x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xmu vdd kick kick vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn kick x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms vdd kick x vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xck vdd kick cap_cmim w=10u l=10u
.ends ramis_ref

* ramis_bias
.subckt ramis_bias vdd vss pd pbias
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2a nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2b nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2c nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2d nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2e nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2f nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2g nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2h nk nbias ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw pbias pdb nk vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 ns r1 vss rhigh w=0.5u l=47u b=11
xr2 r1 r2 vss rhigh w=0.5u l=47u b=11
xr3 r2 r3 vss rhigh w=0.5u l=47u b=11
xr4 r3 vss vss rhigh w=0.5u l=47u b=11
xcp pbias vdd cap_cmim w=10u l=10u
xmsp sa pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsi nbias x sa vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmss x pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsc x pd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcx x vss cap_cmim w=3u l=3u
xmib pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin pdb pd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpu pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc nbias pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ramis_bias

* ramis_div
.subckt ramis_div vdd vss pd ok vdiv
xhead top pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspeed vdiv top cap_cmim w=7u l=7u
xrt1 top t1 vss rhigh w=0.5u l=62u b=0
xrt2 t1 t2 vss rhigh w=0.5u l=62u b=0
xrt3 t2 t3 vss rhigh w=0.5u l=62u b=0
xrt4 t3 t4 vss rhigh w=0.5u l=62u b=0
xrt5 t4 t5 vss rhigh w=0.5u l=62u b=0
xrt6 t5 t6 vss rhigh w=0.5u l=62u b=0
xrt7 t6 t7 vss rhigh w=0.5u l=62u b=0
xrt8 t7 t8 vss rhigh w=0.5u l=62u b=0
xrt9 t8 t9 vss rhigh w=0.5u l=62u b=0
xrt10 t9 t10 vss rhigh w=0.5u l=62u b=0
xrt11 t10 t11 vss rhigh w=0.5u l=62u b=0
xrt12 t11 t12 vss rhigh w=0.5u l=62u b=0
xrt13 t12 t13 vss rhigh w=0.5u l=62u b=0
xrt14 t13 t14 vss rhigh w=0.5u l=62u b=0
xrt15 t14 t15 vss rhigh w=0.5u l=62u b=0
xrt16 t15 t16 vss rhigh w=0.5u l=62u b=0
xrt17 t16 t17 vss rhigh w=0.5u l=62u b=0
xrt18 t17 t18 vss rhigh w=0.5u l=62u b=0
xrt19 t18 t19 vss rhigh w=0.5u l=62u b=0
xrt20 t19 t20 vss rhigh w=0.5u l=62u b=0
xrt21 t20 t21 vss rhigh w=0.5u l=62u b=0
xrt22 t21 t22 vss rhigh w=0.5u l=62u b=0
xrt23 t22 t23 vss rhigh w=0.5u l=62u b=0
xrt24 t23 t24 vss rhigh w=0.5u l=62u b=0
xrt25 t24 t25 vss rhigh w=0.5u l=62u b=0
xrt26 t25 t26 vss rhigh w=0.5u l=62u b=0
xrt27 t26 t27 vss rhigh w=0.5u l=62u b=0
xrt28 t27 t28 vss rhigh w=0.5u l=62u b=0
xrt29 t28 t29 vss rhigh w=0.5u l=62u b=0
xrt30 t29 t30 vss rhigh w=0.5u l=62u b=0
xrt31 t30 t31 vss rhigh w=0.5u l=62u b=0
xrt32 t31 t32 vss rhigh w=0.5u l=62u b=0
xrt33 t32 t33 vss rhigh w=0.5u l=62u b=0
xrt34 t33 t34 vss rhigh w=0.5u l=62u b=0
xrt35 t34 t35 vss rhigh w=0.5u l=62u b=0
xrt36 t35 t36 vss rhigh w=0.5u l=62u b=0
xrt37 t36 t37 vss rhigh w=0.5u l=62u b=0
xrt38 t37 t38 vss rhigh w=0.5u l=62u b=0
xrt39 t38 t39 vss rhigh w=0.5u l=62u b=0
xrt40 t39 t40 vss rhigh w=0.5u l=62u b=0
xrt41 t40 t41 vss rhigh w=0.5u l=62u b=0
xrt42 t41 t42 vss rhigh w=0.5u l=62u b=0
xrt43 t42 t43 vss rhigh w=0.5u l=62u b=0
xrt44 t43 t44 vss rhigh w=0.5u l=62u b=0
xrt45 t44 t45 vss rhigh w=0.5u l=62u b=0
xrt46 t45 seg vss rhigh w=0.5u l=62u b=0
xrs1 seg s1 vss rhigh w=0.5u l=62u b=0
xrs2 s1 vdiv vss rhigh w=0.5u l=62u b=0
xhys seg ok vdiv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf vdiv b1 vss rhigh w=0.5u l=9u b=0
xrb1 b1 b2 vss rhigh w=0.5u l=62u b=0
xrb2 b2 b3 vss rhigh w=0.5u l=62u b=0
xrb3 b3 b4 vss rhigh w=0.5u l=62u b=0
xrb4 b4 b5 vss rhigh w=0.5u l=62u b=0
xrb5 b5 b6 vss rhigh w=0.5u l=62u b=0
xrb6 b6 b7 vss rhigh w=0.5u l=62u b=0
xrb7 b7 b8 vss rhigh w=0.5u l=62u b=0
xrb8 b8 b9 vss rhigh w=0.5u l=62u b=0
xrb9 b9 b10 vss rhigh w=0.5u l=62u b=0
xrb10 b10 b11 vss rhigh w=0.5u l=62u b=0
xrb11 b11 b12 vss rhigh w=0.5u l=62u b=0
xrb12 b12 vss vss rhigh w=0.5u l=62u b=0
.ends ramis_div

* ramis_cmp
.subckt ramis_cmp vdd vss pd pbias inp inn out
xmts ts pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn ts pd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt1 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt3 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt4 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt5 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt6 cs pbias ts vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xccs cs vss cap_cmim w=36u l=36u
xmk1 cs vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmk2 cs vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1a d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d d1 inp cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d d2 inn cs cs sg13_lv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1 o1 pd d1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc2 n2 vss d2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm3a n2 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3b n2 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4a o1 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4b o1 n2 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 out o1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmls ls pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml1 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml3 out pbias ls vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn n2 pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpo vdd pd o1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ramis_cmp

* ramis_out
.subckt ramis_out vdd vss pd pbias cmp ok rst_n
xhd1 vdd hd1 hd1 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhd2 hd1 hd2 hd2 hd1 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhd3 hd2 hsense hsense hd2 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhsink hsense vss vss vss sg13_lv_nmos w=2.7u l=1u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xhi1 vdd hsense hi1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhi2 hi1 hsense hi2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhi4 hi2 hsense hi3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhi5 hi3 hsense holdx vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhi3 holdx hsense vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhcap hsense vss cap_cmim w=4.5u l=4.5u
xhup vdd holdx cap_cmim w=4.5u l=4.5u
xhb1 holdb holdx vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhb2 holdb holdx vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhh1 hold holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhh2 hold holdb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn1 wresetb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn2 wresetb hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp1 wr1 pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp2 wresetb hold wr1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr1 wreset wresetb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr2 wreset wresetb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwsrc wcap pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwrst wcap wreset vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwcap wcap vss cap_cmim w=12u l=12u
xwi1 wdn wcap vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwi2 wdn wcap vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwd1 wdone wdn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd2 wdone wdn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrleak rmir vss vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrmd rmir rmir vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmo rcap rmir vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrrst rcap hold vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrcap rcap vss cap_cmim w=4.5u l=4.5u
xri1 rdn rcap vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xri2 rdn rcap vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrd1 rd1 hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd3 rdone rdn rd1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd2 rdone rdn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd4 rdone hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 sp cmp vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 sx cmp sp vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 sx cmp sn vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn1 sn cmp vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspf sp sx vss vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsnf sn sx vdd vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xso1 okraw sx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xso2 okraw sx vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa1 okn okraw na1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2 na1 wdone na2 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa3 na2 rdone na3 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4 na3 holdb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa5 okn okraw vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa6 okn wdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa7 okn rdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa8 okn holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xok1 ok okn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xok2 ok okn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 dr1 okn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp2 rst_n hold dr1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1 rst_n okn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 rst_n hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ramis_out
.subckt ramis vdd vss pd rst_n
xref vdd vss vref ramis_ref
xbias vdd vss pd pbias ramis_bias
xdiv vdd vss pd ok vdiv ramis_div
xcmp vdd vss pd pbias vdiv vref cmp ramis_cmp
xout vdd vss pd pbias cmp ok rst_n ramis_out
cwire_vref vref vss 5f
cwire_vdiv vdiv vss 5f
cwire_pbias pbias vss 10f
cwire_cmp cmp vss 3f
cwire_ok ok vss 10f
.ends ramis
rsupply supply vdd 10
rpd pd_drive pd 1k
xramis vdd 0 pd rst_n ramis
xload_cap rst_n 0 cap_cmim w=25.8u l=25.8u
xload_n load_out rst_n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_p load_out rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
vsup supply 0 pwl(0 1.1 2m 0.9)
vpd pd_drive 0 0

* STATE AT 2.50 MS
.ic v(load_out)=6.94457514761e-08
.ic v(pd)=1.33209906e-07
.ic v(pd_drive)=0
.ic v(rst_n)=1.09999508738
.ic v(supply)=1.1
.ic v(vdd)=1.0999962979
.ic v(xload_cap.1)=1.09999508739
.ic v(xramis.cmp)=1.03379667741
.ic v(xramis.ok)=1.09998499083
.ic v(xramis.pbias)=0.819555645543
.ic v(xramis.vdiv)=0.229743291749
.ic v(xramis.vref)=0.229798228276
.ic v(xramis.xbias.nbias)=0.0755304128992
.ic v(xramis.xbias.nk)=0.817195866384
.ic v(xramis.xbias.ns)=0.0833956566784
.ic v(xramis.xbias.pdb)=1.09998878236
.ic v(xramis.xbias.r1)=0.0625467423999
.ic v(xramis.xbias.r2)=0.0416978283434
.ic v(xramis.xbias.r3)=0.0208489140213
.ic v(xramis.xbias.sa)=1.09999611809
.ic v(xramis.xbias.x)=1.09962792976
.ic v(xramis.xbias.xcp.1)=0.819555645543
.ic v(xramis.xbias.xcx.1)=1.09962792976
.ic v(xramis.xbias.xr1.dt)=0
.ic v(xramis.xbias.xr2.dt)=0
.ic v(xramis.xbias.xr3.dt)=0
.ic v(xramis.xbias.xr4.dt)=0
.ic v(xramis.xcmp.cs)=0.484225922091
.ic v(xramis.xcmp.d1)=0.363962037926
.ic v(xramis.xcmp.d2)=0.363799538326
.ic v(xramis.xcmp.ls)=1.09973450146
.ic v(xramis.xcmp.n2)=0.145870738911
.ic v(xramis.xcmp.o1)=0.158892285717
.ic v(xramis.xcmp.ts)=1.09940213218
.ic v(xramis.xcmp.xccs.1)=0.484225922092
.ic v(xramis.xdiv.b1)=0.226971944569
.ic v(xramis.xdiv.b2)=0.20805768551
.ic v(xramis.xdiv.b3)=0.189143407787
.ic v(xramis.xdiv.b4)=0.170229113201
.ic v(xramis.xdiv.b5)=0.151314803551
.ic v(xramis.xdiv.b6)=0.132400480636
.ic v(xramis.xdiv.b7)=0.113486146256
.ic v(xramis.xdiv.b8)=0.0945718022117
.ic v(xramis.xdiv.b9)=0.0756574503015
.ic v(xramis.xdiv.b10)=0.0567430923255
.ic v(xramis.xdiv.b11)=0.0378287300835
.ic v(xramis.xdiv.b12)=0.0189143653751
.ic v(xramis.xdiv.s1)=0.229822786532
.ic v(xramis.xdiv.seg)=0.229902259469
.ic v(xramis.xdiv.t1)=1.08096739367
.ic v(xramis.xdiv.t2)=1.06205646994
.ic v(xramis.xdiv.t3)=1.043145446
.ic v(xramis.xdiv.t4)=1.02423432366
.ic v(xramis.xdiv.t5)=1.00532310473
.ic v(xramis.xdiv.t6)=0.986411791016
.ic v(xramis.xdiv.t7)=0.967500384321
.ic v(xramis.xdiv.t8)=0.948588886454
.ic v(xramis.xdiv.t9)=0.929677299222
.ic v(xramis.xdiv.t10)=0.91076562443
.ic v(xramis.xdiv.t11)=0.891853863885
.ic v(xramis.xdiv.t12)=0.872942019395
.ic v(xramis.xdiv.t13)=0.854030092765
.ic v(xramis.xdiv.t14)=0.835118085802
.ic v(xramis.xdiv.t15)=0.816206000314
.ic v(xramis.xdiv.t16)=0.797293838107
.ic v(xramis.xdiv.t17)=0.778381600987
.ic v(xramis.xdiv.t18)=0.759469290762
.ic v(xramis.xdiv.t19)=0.740556909238
.ic v(xramis.xdiv.t20)=0.721644458222
.ic v(xramis.xdiv.t21)=0.702731939521
.ic v(xramis.xdiv.t22)=0.683819354941
.ic v(xramis.xdiv.t23)=0.66490670629
.ic v(xramis.xdiv.t24)=0.645993995373
.ic v(xramis.xdiv.t25)=0.627081223999
.ic v(xramis.xdiv.t26)=0.608168393974
.ic v(xramis.xdiv.t27)=0.589255507104
.ic v(xramis.xdiv.t28)=0.570342565197
.ic v(xramis.xdiv.t29)=0.551429570059
.ic v(xramis.xdiv.t30)=0.532516523498
.ic v(xramis.xdiv.t31)=0.51360342732
.ic v(xramis.xdiv.t32)=0.494690283332
.ic v(xramis.xdiv.t33)=0.475777093342
.ic v(xramis.xdiv.t34)=0.456863859156
.ic v(xramis.xdiv.t35)=0.437950582581
.ic v(xramis.xdiv.t36)=0.419037265425
.ic v(xramis.xdiv.t37)=0.400123909495
.ic v(xramis.xdiv.t38)=0.381210516598
.ic v(xramis.xdiv.t39)=0.36229708854
.ic v(xramis.xdiv.t40)=0.34338362713
.ic v(xramis.xdiv.t41)=0.324470134174
.ic v(xramis.xdiv.t42)=0.30555661148
.ic v(xramis.xdiv.t43)=0.286643060855
.ic v(xramis.xdiv.t44)=0.267729484106
.ic v(xramis.xdiv.t45)=0.248815883042
.ic v(xramis.xdiv.top)=1.09987821539
.ic v(xramis.xdiv.xrb1.dt)=0
.ic v(xramis.xdiv.xrb2.dt)=0
.ic v(xramis.xdiv.xrb3.dt)=0
.ic v(xramis.xdiv.xrb4.dt)=0
.ic v(xramis.xdiv.xrb5.dt)=0
.ic v(xramis.xdiv.xrb6.dt)=0
.ic v(xramis.xdiv.xrb7.dt)=0
.ic v(xramis.xdiv.xrb8.dt)=0
.ic v(xramis.xdiv.xrb9.dt)=0
.ic v(xramis.xdiv.xrb10.dt)=0
.ic v(xramis.xdiv.xrb11.dt)=0
.ic v(xramis.xdiv.xrb12.dt)=0
.ic v(xramis.xdiv.xrf.dt)=0
.ic v(xramis.xdiv.xrs1.dt)=0
.ic v(xramis.xdiv.xrs2.dt)=0
.ic v(xramis.xdiv.xrt1.dt)=0
.ic v(xramis.xdiv.xrt2.dt)=0
.ic v(xramis.xdiv.xrt3.dt)=0
.ic v(xramis.xdiv.xrt4.dt)=0
.ic v(xramis.xdiv.xrt5.dt)=0
.ic v(xramis.xdiv.xrt6.dt)=0
.ic v(xramis.xdiv.xrt7.dt)=0
.ic v(xramis.xdiv.xrt8.dt)=0
.ic v(xramis.xdiv.xrt9.dt)=0
.ic v(xramis.xdiv.xrt10.dt)=0
.ic v(xramis.xdiv.xrt11.dt)=0
.ic v(xramis.xdiv.xrt12.dt)=0
.ic v(xramis.xdiv.xrt13.dt)=0
.ic v(xramis.xdiv.xrt14.dt)=0
.ic v(xramis.xdiv.xrt15.dt)=0
.ic v(xramis.xdiv.xrt16.dt)=0
.ic v(xramis.xdiv.xrt17.dt)=0
.ic v(xramis.xdiv.xrt18.dt)=0
.ic v(xramis.xdiv.xrt19.dt)=0
.ic v(xramis.xdiv.xrt20.dt)=0
.ic v(xramis.xdiv.xrt21.dt)=0
.ic v(xramis.xdiv.xrt22.dt)=0
.ic v(xramis.xdiv.xrt23.dt)=0
.ic v(xramis.xdiv.xrt24.dt)=0
.ic v(xramis.xdiv.xrt25.dt)=0
.ic v(xramis.xdiv.xrt26.dt)=0
.ic v(xramis.xdiv.xrt27.dt)=0
.ic v(xramis.xdiv.xrt28.dt)=0
.ic v(xramis.xdiv.xrt29.dt)=0
.ic v(xramis.xdiv.xrt30.dt)=0
.ic v(xramis.xdiv.xrt31.dt)=0
.ic v(xramis.xdiv.xrt32.dt)=0
.ic v(xramis.xdiv.xrt33.dt)=0
.ic v(xramis.xdiv.xrt34.dt)=0
.ic v(xramis.xdiv.xrt35.dt)=0
.ic v(xramis.xdiv.xrt36.dt)=0
.ic v(xramis.xdiv.xrt37.dt)=0
.ic v(xramis.xdiv.xrt38.dt)=0
.ic v(xramis.xdiv.xrt39.dt)=0
.ic v(xramis.xdiv.xrt40.dt)=0
.ic v(xramis.xdiv.xrt41.dt)=0
.ic v(xramis.xdiv.xrt42.dt)=0
.ic v(xramis.xdiv.xrt43.dt)=0
.ic v(xramis.xdiv.xrt44.dt)=0
.ic v(xramis.xdiv.xrt45.dt)=0
.ic v(xramis.xdiv.xrt46.dt)=0
.ic v(xramis.xdiv.xspeed.1)=0.229743291748
.ic v(xramis.xout.dr1)=1.09999567694
.ic v(xramis.xout.hd1)=0.865775849168
.ic v(xramis.xout.hd2)=0.631555474432
.ic v(xramis.xout.hi1)=1.05493697124
.ic v(xramis.xout.hi2)=1.00072073872
.ic v(xramis.xout.hi3)=0.927785667855
.ic v(xramis.xout.hold)=6.529331478e-07
.ic v(xramis.xout.holdb)=1.09990556874
.ic v(xramis.xout.holdx)=0.00547856747562
.ic v(xramis.xout.hsense)=0.397335138852
.ic v(xramis.xout.na1)=6.13017669033e-06
.ic v(xramis.xout.na2)=4.659628276e-06
.ic v(xramis.xout.na3)=2.61621620818e-06
.ic v(xramis.xout.okn)=7.02787726682e-06
.ic v(xramis.xout.okraw)=1.09998324493
.ic v(xramis.xout.rcap)=1.09763885196
.ic v(xramis.xout.rd1)=1.09997187875
.ic v(xramis.xout.rdn)=0.000153675037209
.ic v(xramis.xout.rdone)=1.09994767544
.ic v(xramis.xout.rmir)=0.780741958498
.ic v(xramis.xout.sn)=3.29448195886e-05
.ic v(xramis.xout.sp)=0.185550753051
.ic v(xramis.xout.sx)=3.78182827013e-05
.ic v(xramis.xout.wcap)=1.09504346597
.ic v(xramis.xout.wdn)=0.000152118194304
.ic v(xramis.xout.wdone)=1.09998320836
.ic v(xramis.xout.wr1)=1.09997192566
.ic v(xramis.xout.wreset)=3.9535459455e-07
.ic v(xramis.xout.wresetb)=1.0999477732
.ic v(xramis.xout.xhcap.1)=0.397335138852
.ic v(xramis.xout.xhup.1)=1.0999962979
.ic v(xramis.xout.xrcap.1)=1.09763885197
.ic v(xramis.xout.xwcap.1)=1.09504346597
.ic v(xramis.xref.kick)=0.0151546074807
.ic v(xramis.xref.x)=0.281076780618
.ic v(xramis.xref.xck.1)=1.0999962979
.ic v(xramis.xref.y)=0.346928601957

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set ngdebug
save v(vdd)
tran 2u 0.2m 0 2u
.endc
.end
