.subckt pair vdd vss out
xa out g vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.1p ad=0.1p ps=1u pd=1u
xb out g vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.1p ad=0.1p ps=1u pd=1u
xc g g vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.2p ad=0.2p ps=2u pd=2u
xk vdd out cap_cmim w=5u l=5u
.ends
