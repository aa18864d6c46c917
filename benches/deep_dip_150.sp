RAMIS restart after deep supply dips to 0.15 V

.include cells/ramis.spice
.include benches/fixture.inc

.param v_dip=0.15
.include benches/deep_dip.inc

.end
