rc low-pass for the rawfile reader tests
* generator of the rc_*.raw files here (ngspice -b rc.sp); the truncated and garbled cases are
* cut or edited copies of rc_tran.raw and rc_tran_ascii.raw
V1 in 0 PULSE(0 1 0.1n 20p 20p 0.2n 1n) AC 1
R1 in out 1k
C1 out 0 100f
.control
tran 10p 0.5n
ac dec 2 1e8 1e11
setplot tran1
write rc_tran.raw v(in) v(out) i(v1)
setplot ac1
write rc_ac.raw v(out)
set appendwrite
setplot tran1
write rc_two_plots.raw v(out)
setplot ac1
write rc_two_plots.raw v(out)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_tran_ascii.raw v(in) v(out) i(v1)
setplot ac1
write rc_ac_ascii.raw v(out)
.endc
.end
