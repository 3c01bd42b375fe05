pulse bench: whole macro, code at typical, series control re-set
.include benches/settings.spice
.include benches/pulse_body.spice
.end
