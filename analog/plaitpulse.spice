* plaitpulse transmitter macro, top level
* the decks include this file; its leaf blocks are the listed cells
.subckt plaitpulse TRIG C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17
+ VS VR1 VR2 VR3 VF1 VF2 VF3 EN_BIAS EN_OUT PAD VDDA VDDD VSS

* core
XDL TRIG EN_BIAS VS VR1 VR2 VR3 VF1 VF2 VF3 RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3
+ VDDD VSS delay_line
XIFN RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3 S1 S2 S3 S4 S5 S6 EN_BIAS VDDD VSS ifn

* banks; sub-pulses 1, 3 and 5 in time sum into LA, 2, 4 and 6 into LB
XB1 S1 LA C2 C1 C0 VB600 VDDA VSS tap_bank
XB2 S2 LB C5 C4 C3 VB600 VDDA VSS tap_bank
XB3 S3 LA C8 C7 C6 VB600 VDDA VSS tap_bank
XB4 S4 LB C11 C10 C9 VB600 VDDA VSS tap_bank
XB5 S5 LA C14 C13 C12 VB600 VDDA VSS tap_bank
XB6 S6 LB C17 C16 C15 VB600 VDDA VSS tap_bank

* output path
XCMB LA LB CO COB VBN VBC EN_BIAS VDDA VSS combiner
XGS CO COB GO VBN EN_BIAS VDDA VSS gain_stage
XOF GO PAD EN_OUT VBN VDDA VSS out_follower

* bias
XBIAS EN_BIAS VB600 VBN VBC VDDA VSS bias

* wire loads of the sub-pulse and load lines between core, banks and combiner
XWS1 S1 VSS cparasitic c=15f
XWS2 S2 VSS cparasitic c=15f
XWS3 S3 VSS cparasitic c=15f
XWS4 S4 VSS cparasitic c=15f
XWS5 S5 VSS cparasitic c=15f
XWS6 S6 VSS cparasitic c=15f
XWLA LA VSS cparasitic c=20f
XWLB LB VSS cparasitic c=20f
.ends plaitpulse
