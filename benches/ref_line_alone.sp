ramis_ref line sensitivity, alone with a stand-in load

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

* COMPARATOR INPUT LOAD
* A gate of the comparator's input size on a resistor-divided well stands in for ramis_cmp, because
* the configuration of the drawn reference holds no other cell.
xload 0 vref tail tail sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrtop vdd tail 0 rhigh w=1u l=100u
xrbot tail 0 0 rhigh w=1u l=100u

.include benches/ref_line.inc
.end
