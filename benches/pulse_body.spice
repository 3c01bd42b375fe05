* pulse bench body, included after the settings and any override
.include benches/pins.spice
.include analog/plaitpulse.spice

* supplies, references for the series re-set
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VLOG vlog 0 {vddd}
VREF vddd_ref 0 {vddd}
VTSP tspace_ref 0 {tspace}

* trig, enables and static pins through kit buffers
VTRIG trigs 0 pwl(0 0 300p 0 330p {vddd} {300p+trigw} {vddd} {330p+trigw} 0
+ 2300p 0 2330p {vddd} {2300p+trigw} {vddd} {2330p+trigw} 0)
XTB trig trigs vlog 0 sg13g2_buf_4
VEN ens 0 {vddd}
XEB en_bias ens vlog 0 sg13g2_buf_4
XEO en_out ens vlog 0 sg13g2_buf_4
Xpins c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ vs vr1 vr2 vr3 vf1 vf2 vf3 vlog 0 macro_pins

* macro into the pad
Xtx trig c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ vs vr1 vr2 vr3 vf1 vf2 vf3 en_bias en_out pad vdda vddd 0 plaitpulse
RL pad 0 50
CL pad 0 200f

.include benches/reset_vs.spice

.control
tran 0.5p 4.4n
let g1 = v(xtx.xb1.g)
let g2 = v(xtx.xb2.g)
let g3 = v(xtx.xb3.g)
let g4 = v(xtx.xb4.g)
let g5 = v(xtx.xb5.g)
let g6 = v(xtx.xb6.g)
let la = v(xtx.la)
let lb = v(xtx.lb)
write pulse.raw v(trig) v(pad) g1 g2 g3 g4 g5 g6 la lb
.endc
