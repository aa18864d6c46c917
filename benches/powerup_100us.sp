RAMIS power-up, 0 to vdd in 100 us

.include cells/ramis.spice
.include benches/fixture.inc

.param t_ramp=100u t_hold=0.4m t_step=0.5u
.include benches/powerup.inc

.end
