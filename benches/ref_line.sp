ramis_ref line sensitivity, loaded by the comparator

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vmeas vdd vdd_ref 0
xref vdd_ref 0 vref ramis_ref

.include benches/cmp_load.inc
.include benches/ref_line.inc
.end
