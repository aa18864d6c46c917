.subckt ramis_bias vdd vss pd pbias

* PMOS MIRROR
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit source, diode

* NMOS PAIR, K = 8
xmn1 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; W/L 1 keeps 10 nA in weak inversion, 4 um long so DIBL in xmn2 moves the current under 10 % from 0.85 to 1.26 V
xmn2a nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2b nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2c nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2d nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2e nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2f nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2g nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmn2h nk nbias ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight copies of xmn1
xmsw pbias pdb nk vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wide, so its drop stays a few mV

* DEGENERATION
xr1 ns r1 vss rhigh w=0.5u l=47u b=11  ; four serpentines set 10 nA
xr2 r1 r2 vss rhigh w=0.5u l=47u b=11  ; four serpentines set 10 nA
xr3 r2 r3 vss rhigh w=0.5u l=47u b=11  ; four serpentines set 10 nA
xr4 r3 vss vss rhigh w=0.5u l=47u b=11  ; four serpentines set 10 nA

* DECOUPLING
xcp pbias vdd cap_cmim w=10u l=10u  ; 150 fF holds VSG through supply steps

* START-UP
xmsp sa pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; blocks the injector in power-down
xmsi nbias x sa vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak injector limits overshoot
xmss x pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units charge x quickly
xmsc x pd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, so its leakage stays far below xmss
xcx x vss cap_cmim w=3u l=3u  ; outweighs the injector gate so x stays low on a supply ramp

* POWER-DOWN
xmib pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter
xmin pdb pd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long to cut leakage
xmpu pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls pbias to vdd
xmnc nbias pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamps nbias
.ends
