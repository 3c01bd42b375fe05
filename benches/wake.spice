plaitpulse wake-up from power-down at 500 MHz
.include benches/settings.spice
.include benches/pins.spice
.include benches/seq_cosim.spice
.include analog/plaitpulse.spice

* vs keeps its value from the settings, with no series re-set, because the sequencer
* holds the macro off at the start and a search needs it awake
.param nb = 4
.param no = 2
.param pulses = 19

* released just after a clock edge, the slowest case for the synchroniser
.param release = 5.2n

* supplies; the kit buffers and the sequencer have their own, so VDDA and VDDD carry the macro alone
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VLOGIC VL 0 {vddd}

* clock, trigger and power-down through kit buffers
VCLK CLKS 0 pulse(0 {vddd} 1n 30p 30p 970p 2n)
XCLK CLK CLKS VL 0 sg13g2_buf_4
VTRIG TRIGS 0 pulse(0 {vddd} 1.5n 30p 30p {trigw-30p} 2n {pulses})
XTRIG TRIG TRIGS VL 0 sg13g2_buf_4
VPD PDS 0 pwl(0 {vddd} {release} {vddd} {release+30p} 0)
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

.tran 2p {2n + 2n*pulses}

.control
save trig pad pd ready vdda vddd vdda#branch vddd#branch
run

* currents drawn from the supplies
let i_vdda = -i(vdda)
let i_vddd = -i(vddd)

* ngspice writes a current vector as i(name), which the post step does not read as name
settype notype i_vdda i_vddd
write wake.raw time trig pad pd ready vdda vddd i_vdda i_vddd
.endc
.end
