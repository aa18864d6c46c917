RAMIS restart after deep supply dips to 0.3 V

.include cells/ramis.spice
.include benches/fixture.inc

.param v_dip=0.3
.include benches/deep_dip.inc

.end
