spacing bench at a second spacing, T = 80 ps, after the series re-set
.include benches/settings.spice
.param tspace = 80p
.include benches/spacing_body.spice
.end
