* pair, extracted by Magic
.subckt pair vdd vss out
X0 out g vss vss sg13_lv_nmos ad=10f pd=1u as=30f ps=3u w=0.5u l=0.5u pre_layout=0
X1 vss g out vss sg13_lv_nmos ad=20f pd=2u as=10f ps=1u w=0.5u l=0.5u pre_layout=0
X2 out g vss vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.5u l=0.5u pre_layout=0
X3 vss g out vss sg13_lv_nmos ad=20f pd=2u as=10f ps=1u w=0.5u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=9u as=1p ps=9u w=0.5u l=0.5u pre_layout=0
X5 g g vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=1u pre_layout=0
X6 vdd out cap_cmim l=5u w=5u
Cw0 out vss 1.5e-15
Cw1 g out 2e-16
.ends pair
