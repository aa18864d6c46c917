RAMIS restart after deep supply dips to 0.45 V

.include cells/ramis.spice
.include benches/fixture.inc

.param v_dip=0.45
.include benches/deep_dip.inc

.end
