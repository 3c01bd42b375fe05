gainstep bench: whole macro, bank 3 stepped through codes 0 to 7, the other banks at 0
.include benches/settings.spice
.include benches/pins.spice
.include analog/plaitpulse.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VLOG vlog 0 {vddd}

* trig: a warm-up pulse, then one pulse for each code of bank 3
VTRIG trigs 0 pwl(0 0
+ 300p 0 330p {vddd} {300p+trigw} {vddd} {330p+trigw} 0
+ 2300p 0 2330p {vddd} {2300p+trigw} {vddd} {2330p+trigw} 0
+ 4300p 0 4330p {vddd} {4300p+trigw} {vddd} {4330p+trigw} 0
+ 6300p 0 6330p {vddd} {6300p+trigw} {vddd} {6330p+trigw} 0
+ 8300p 0 8330p {vddd} {8300p+trigw} {vddd} {8330p+trigw} 0
+ 10300p 0 10330p {vddd} {10300p+trigw} {vddd} {10330p+trigw} 0
+ 12300p 0 12330p {vddd} {12300p+trigw} {vddd} {12330p+trigw} 0
+ 14300p 0 14330p {vddd} {14300p+trigw} {vddd} {14330p+trigw} 0
+ 16300p 0 16330p {vddd} {16300p+trigw} {vddd} {16330p+trigw} 0)
XTB trig trigs vlog 0 sg13g2_buf_4
VEN ens 0 {vddd}
XEB en_bias ens vlog 0 sg13g2_buf_4
XEO en_out ens vlog 0 sg13g2_buf_4

* code: every bank at 0 but bank 3, whose bits step a nanosecond before each pulse
Xcode c0 c1 c2 c3 c4 c5 open6 open7 open8 c9 c10 c11 c12 c13 c14 c15 c16 c17 vlog 0 code_pins
+ word=0 high={vddd}
VC6 d6 0 pwl(0 0 3300p 0 3330p {vddd} 5300p {vddd} 5330p 0 7300p 0 7330p {vddd} 9300p {vddd} 9330p 0 11300p 0 11330p {vddd} 13300p {vddd} 13330p 0 15300p 0 15330p {vddd})
VC7 d7 0 pwl(0 0 5300p 0 5330p {vddd} 9300p {vddd} 9330p 0 13300p 0 13330p {vddd})
VC8 d8 0 pwl(0 0 9300p 0 9330p {vddd})
XC6 c6 d6 vlog 0 sg13g2_buf_4
XC7 c7 d7 vlog 0 sg13g2_buf_4
XC8 c8 d8 vlog 0 sg13g2_buf_4
Xcontrol vs vr1 vr2 vr3 vf1 vf2 vf3 0 control_pins

* macro into the pad
Xtx trig c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ vs vr1 vr2 vr3 vf1 vf2 vf3 en_bias en_out pad vdda vddd 0 plaitpulse
RL pad 0 50
CL pad 0 200f

* vs stays at its setting: the steps are judged against each sample's own end points,
* and vs moves only the timing of the pulse
.control
tran 2p 18.4n
write gainstep.raw v(trig) v(pad)
.endc
.end
