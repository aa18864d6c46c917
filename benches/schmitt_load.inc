* COMPARATOR OUTPUT LOAD
* The Schmitt input of ramis_out on out, with the inverter it drives (okraw) and the route estimate,
* copied from cells/ramis_out.spice for the benches that run the comparator without ramis_out.
xsp1 sp out vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 sx out sp vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 sx out sn 0 sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn1 sn out 0 0 sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspf sp sx 0 vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsnf sn sx vdd 0 sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xso1 okraw sx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xso2 okraw sx 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwire_out out 0 3f
