* spacing bench body, included after the settings and any override
.include benches/pins.spice

* the core as the top wires it, with the banks and their gate bias for load
.subckt core TRIG S1 S2 S3 S4 S5 S6 VS VR1 VR2 VR3 VF1 VF2 VF3 EN VDDA VDDD VSS
XDL TRIG EN VS VR1 VR2 VR3 VF1 VF2 VF3 RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3
+ VDDD VSS delay_line
XIFN RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3 S1 S2 S3 S4 S5 S6 EN VDDD VSS ifn
XB1 S1 LA VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XB2 S2 LB VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XB3 S3 LA VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XB4 S4 LB VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XB5 S5 LA VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XB6 S6 LB VDDA VDDA VDDA VB600 VDDA VSS tap_bank
XBIAS EN VB600 VBN VBC VDDA VSS bias
XWS1 S1 VSS cparasitic c=15f
XWS2 S2 VSS cparasitic c=15f
XWS3 S3 VSS cparasitic c=15f
XWS4 S4 VSS cparasitic c=15f
XWS5 S5 VSS cparasitic c=15f
XWS6 S6 VSS cparasitic c=15f
RLA VDDA LA 64
RLB VDDA LB 64
.ends core

* supplies, references for the series re-set
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VLOG vlog 0 {vddd}
VREF vddd_ref 0 {vddd}
VTSP tspace_ref 0 {tspace}

* trig and enable through kit buffers
VTRIG trigs 0 pwl(0 0 300p 0 330p {vddd} {300p+trigw} {vddd} {330p+trigw} 0
+ 2300p 0 2330p {vddd} {2300p+trigw} {vddd} {2330p+trigw} 0)
XTB trig trigs vlog 0 sg13g2_buf_4
VEN ens 0 {vddd}
XEB en ens vlog 0 sg13g2_buf_4
Xcontrol vs vr1 vr2 vr3 vf1 vf2 vf3 0 control_pins

Xtx trig s1 s2 s3 s4 s5 s6 vs vr1 vr2 vr3 vf1 vf2 vf3 en vdda vddd 0 core

.include benches/reset_vs.spice

.control
tran 1p 4.4n
let tspace = v(tspace_ref)
write spacing.raw v(trig) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) tspace
.endc
