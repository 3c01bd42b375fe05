pulse bench with a 1 ns trig: the pulse former must keep W = 3T whatever the trig width
.include benches/settings.spice
.param trigw = 1n
.include benches/pulse_body.spice
.end
