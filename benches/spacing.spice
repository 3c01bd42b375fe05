spacing bench: core with the banks as its load, series control re-set, sub-pulse centres
.include benches/settings.spice
.include benches/spacing_body.spice
.end
