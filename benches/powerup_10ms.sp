RAMIS power-up, 0 to vdd in 10 ms

.include cells/ramis.spice
.include benches/fixture.inc

.param t_ramp=10m t_hold=0.2m t_step=5u
.include benches/powerup.inc

.end
