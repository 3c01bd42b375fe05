plaitpulse power-down current with the trigger running
.include benches/settings.spice
.include benches/pins.spice
.include benches/seq_cosim.spice
.include analog/plaitpulse.spice

.param nb = 4
.param no = 2
.param tend = 160n
.csparam tend = {tend}

* supplies; the kit buffers and the sequencer have their own, so VDDA and VDDD carry the macro alone
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOGIC VL 0 {vddd}

* clock and trigger run, power-down stays asserted
VCLK CLKS 0 pulse(0 {vddd} 1n 30p 30p 970p 2n)
XCLK CLK CLKS VL 0 sg13g2_buf_4
VTRIG TRIGS 0 pulse(0 {vddd} 1.5n 30p 30p {trigw-30p} 2n)
XTRIG TRIG TRIGS VL 0 sg13g2_buf_4
VPD PDS 0 {vddd}
XPD PD PDS VL 0 sg13g2_buf_4

* sequencer counts
VNB3 NBS3 0 {vddd*(floor(nb/8) - 2*floor(nb/16))}
VNB2 NBS2 0 {vddd*(floor(nb/4) - 2*floor(nb/8))}
VNB1 NBS1 0 {vddd*(floor(nb/2) - 2*floor(nb/4))}
VNB0 NBS0 0 {vddd*(floor(nb/1) - 2*floor(nb/2))}
VNO3 NOS3 0 {vddd*(floor(no/8) - 2*floor(no/16))}
VNO2 NOS2 0 {vddd*(floor(no/4) - 2*floor(no/8))}
VNO1 NOS1 0 {vddd*(floor(no/2) - 2*floor(no/4))}
VNO0 NOS0 0 {vddd*(floor(no/1) - 2*floor(no/2))}
XNB3 NB3 NBS3 VL 0 sg13g2_buf_4
XNB2 NB2 NBS2 VL 0 sg13g2_buf_4
XNB1 NB1 NBS1 VL 0 sg13g2_buf_4
XNB0 NB0 NBS0 VL 0 sg13g2_buf_4
XNO3 NO3 NOS3 VL 0 sg13g2_buf_4
XNO2 NO2 NOS2 VL 0 sg13g2_buf_4
XNO1 NO1 NOS1 VL 0 sg13g2_buf_4
XNO0 NO0 NOS0 VL 0 sg13g2_buf_4

* sequencer
XSEQ CLK PD NB3 NB2 NB1 NB0 NO3 NO2 NO1 NO0 EN_BIAS EN_OUT READY VL 0 seq_cosim

* macro and its static pins
XPINS C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17
+ VS VR1 VR2 VR3 VF1 VF2 VF3 VL 0 macro_pins
Xtx TRIG C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17
+ VS VR1 VR2 VR3 VF1 VF2 VF3 EN_BIAS EN_OUT PAD VDDA VDDD 0 plaitpulse

* pad
RPAD PAD 0 50
CPAD PAD 0 200f

.tran 100p {tend}

.control
save trig en_bias en_out vdda#branch vddd#branch xtx.rs1 xtx.fs1 xtx.s1 xtx.vb600 xtx.vbn
run

* mean supply current over the last 80 ns
let i_vdda = -i(vdda)
let i_vddd = -i(vddd)
let i_total = i_vdda + i_vddd
let start = tend - 80n
meas tran ia avg i_vdda from=$&start to=$&tend
meas tran id avg i_vddd from=$&start to=$&tend
meas tran itot avg i_total from=$&start to=$&tend
let ipd_ua = itot*1e6
let ipd_vdda_ua = ia*1e6
let ipd_vddd_ua = id*1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdda_ua = $&ipd_vdda_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"

* held levels; the taps must not follow trig
meas tran en_bias_max max v(en_bias) from=$&start to=$&tend
meas tran en_out_max max v(en_out) from=$&start to=$&tend
meas tran vb600_max max v(xtx.vb600) from=$&start to=$&tend
meas tran vbn_max max v(xtx.vbn) from=$&start to=$&tend
meas tran rs1_pp pp v(xtx.rs1) from=$&start to=$&tend
meas tran fs1_pp pp v(xtx.fs1) from=$&start to=$&tend
meas tran s1_pp pp v(xtx.s1) from=$&start to=$&tend
let enable_mv = max(en_bias_max, en_out_max)*1e3
let bias_mv = max(vb600_max, vbn_max)*1e3
let tap_swing_mv = max(max(rs1_pp, fs1_pp), s1_pp)*1e3
echo "enable_mv = $&enable_mv"
echo "bias_mv = $&bias_mv"
echo "tap_swing_mv = $&tap_swing_mv"
.endc
.end
