* RAMIS top level

.subckt ramis vdd vss pd rst_n
xref vdd vss vref ramis_ref
xbias vdd vss pd pbias ramis_bias
xdiv vdd vss pd ok vdiv ramis_div
xcmp vdd vss sleep pbias vdiv vref cmp ramis_cmp
xout vdd vss pd pbias cmp ok rst_n sleep ramis_out

* ESTIMATED WIRE LOADS
* Routing estimates for the floorplan of the five blocks side by side, about 0.1 fF/um on Metal2.
* vref runs between the two drawn cells, whose extracted netlists carry its metal.
cwire_vdiv vdiv vss 5f
cwire_pbias pbias vss 10f
cwire_cmp cmp vss 3f
cwire_ok ok vss 10f
cwire_sleep sleep vss 5f
.ends ramis
