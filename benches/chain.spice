chain bench: small-signal transfer from the odd and even loads to the pad
.include benches/settings.spice
.include benches/pins.spice

* supplies and enables
VDDA vdda 0 {vdd}
VLOG vlog 0 {vddd}
VEN ens 0 {vddd}
XEB en_bias ens vlog 0 sg13g2_buf_4
XEO en_out ens vlog 0 sg13g2_buf_4
Xpins c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ vs vr1 vr2 vr3 vf1 vf2 vf3 vlog 0 macro_pins

* the output path of the macro as its top wires it, with the bank inputs at their idle level
XB1 0 la c2 c1 c0 vb600 vdda 0 tap_bank
XB2 0 lb c5 c4 c3 vb600 vdda 0 tap_bank
XB3 0 la c8 c7 c6 vb600 vdda 0 tap_bank
XB4 0 lb c11 c10 c9 vb600 vdda 0 tap_bank
XB5 0 la c14 c13 c12 vb600 vdda 0 tap_bank
XB6 0 lb c17 c16 c15 vb600 vdda 0 tap_bank
XCMB la lb co cob vbn vbc en_bias vdda 0 combiner
XGS co cob go vbn en_bias vdda 0 gain_stage
XOF go pad en_out vbn vdda 0 out_follower
XBIAS en_bias vb600 vbn vbc vdda 0 bias
XWLA la 0 cparasitic c=20f
XWLB lb 0 cparasitic c=20f
RL pad 0 50
CL pad 0 200f

* test currents into the loads, as a bank unit draws them
IA la 0 dc 0 ac 1
IB lb 0 dc 0 ac 0

.control
ac dec 100 100e6 40e9
let pad_la = v(pad)
let la = v(la)
alter IA acmag = 0
alter IB acmag = 1
ac dec 100 100e6 40e9
let pad_lb = ac2.v(pad)
let pad_la = ac1.v(pad)
let la = ac1.v(la)

* gain at 7 ghz: pad over la, and the transfer resistance of la and lb current to the pad
let gain = mag(pad_la/la)
let zla = mag(pad_la)
let zlb = mag(pad_lb)
meas ac chain_gain_7ghz find gain at=7e9
meas ac la_pad_ohm_7ghz find zla at=7e9
meas ac lb_pad_ohm_7ghz find zlb at=7e9

* upper -3 db point of la to the pad, from its peak
let zla_db = db(zla)
meas ac zla_peak_db max zla_db from=1e9 to=20e9
let zla_rel = zla_db - zla_peak_db
meas ac bw_hz when zla_rel=-3 fall=last
let bw_ghz = bw_hz/1e9
print bw_ghz

* odd and even balance from 1 to 1.6 ghz, in percent; the worst of either sign
let ratio_pct = 100*(zla/zlb - 1)
meas ac ratio_max_pct max ratio_pct from=1e9 to=1.6e9
meas ac ratio_min_pct min ratio_pct from=1e9 to=1.6e9
let la_lb_imbalance_pct = max(abs(ratio_max_pct), abs(ratio_min_pct))
print la_lb_imbalance_pct
.endc
.end
