ramis_ref line sensitivity, drawn reference loaded by the drawn comparator

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

* COMPARATOR INPUT LOAD
* vref drives the inn side of the extracted ramis_cmp. ramis_bias and ramis_div are not drawn, so
* the bias is ramis_bias's unit diode at the 10 nA that bias_start gives at tt, as in cmp_alone,
* and inp comes from an rhigh string at 0.4 of the supply, above vref over the whole sweep as in
* the macro above its threshold. A string at the tap's own ratio swept the comparator through its
* hysteresis, and the DC sweep fell back on gmin stepping at every point at ss_cold.
.param i_bias=10n
xbias_diode pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibias pbias 0 dc {i_bias}
xbias_cap pbias vdd cap_cmim w=10u l=10u
xrtop vdd tap 0 rhigh w=0.5u l=300u b=0
xrbot tap 0 0 rhigh w=0.5u l=200u b=0
xcmp vdd 0 0 pbias tap vref cmp ramis_cmp
.nodeset v(vref)=0.19 v(xref.x)=0.45

.include benches/ref_line.inc
.end
