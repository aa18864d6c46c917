* MACRO AT ITS BOUNDARY
rsupply supply vdd 10
rpd pd_drive pd 1k
xramis vdd 0 pd rst_n ramis

* RST_N LOAD
xload_cap rst_n 0 cap_cmim w=25.8u l=25.8u
xload_n load_out rst_n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_p load_out rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
