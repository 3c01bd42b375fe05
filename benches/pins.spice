* static pins of the macro as a bench drives them
* code bits come through kit buffers and the analog controls through 1 kohm, as from an on-chip dac

* code word: bank k takes bits 3k-1 .. 3k-3, most significant first (4, 2, 1 units)
.subckt code_pins C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 VDD VSS params: word=0 high=1.2
V0 D0 VSS {high*(floor(word/1) - 2*floor(word/2))}
V1 D1 VSS {high*(floor(word/2) - 2*floor(word/4))}
V2 D2 VSS {high*(floor(word/4) - 2*floor(word/8))}
V3 D3 VSS {high*(floor(word/8) - 2*floor(word/16))}
V4 D4 VSS {high*(floor(word/16) - 2*floor(word/32))}
V5 D5 VSS {high*(floor(word/32) - 2*floor(word/64))}
V6 D6 VSS {high*(floor(word/64) - 2*floor(word/128))}
V7 D7 VSS {high*(floor(word/128) - 2*floor(word/256))}
V8 D8 VSS {high*(floor(word/256) - 2*floor(word/512))}
V9 D9 VSS {high*(floor(word/512) - 2*floor(word/1024))}
V10 D10 VSS {high*(floor(word/1024) - 2*floor(word/2048))}
V11 D11 VSS {high*(floor(word/2048) - 2*floor(word/4096))}
V12 D12 VSS {high*(floor(word/4096) - 2*floor(word/8192))}
V13 D13 VSS {high*(floor(word/8192) - 2*floor(word/16384))}
V14 D14 VSS {high*(floor(word/16384) - 2*floor(word/32768))}
V15 D15 VSS {high*(floor(word/32768) - 2*floor(word/65536))}
V16 D16 VSS {high*(floor(word/65536) - 2*floor(word/131072))}
V17 D17 VSS {high*(floor(word/131072) - 2*floor(word/262144))}
X0 C0 D0 VDD VSS sg13g2_buf_4
X1 C1 D1 VDD VSS sg13g2_buf_4
X2 C2 D2 VDD VSS sg13g2_buf_4
X3 C3 D3 VDD VSS sg13g2_buf_4
X4 C4 D4 VDD VSS sg13g2_buf_4
X5 C5 D5 VDD VSS sg13g2_buf_4
X6 C6 D6 VDD VSS sg13g2_buf_4
X7 C7 D7 VDD VSS sg13g2_buf_4
X8 C8 D8 VDD VSS sg13g2_buf_4
X9 C9 D9 VDD VSS sg13g2_buf_4
X10 C10 D10 VDD VSS sg13g2_buf_4
X11 C11 D11 VDD VSS sg13g2_buf_4
X12 C12 D12 VDD VSS sg13g2_buf_4
X13 C13 D13 VDD VSS sg13g2_buf_4
X14 C14 D14 VDD VSS sg13g2_buf_4
X15 C15 D15 VDD VSS sg13g2_buf_4
X16 C16 D16 VDD VSS sg13g2_buf_4
X17 C17 D17 VDD VSS sg13g2_buf_4
.ends code_pins

.subckt control_pins VS VR1 VR2 VR3 VF1 VF2 VF3 VSS
VVS AVS VSS {vs}
VVR1 AVR1 VSS {vr1}
VVR2 AVR2 VSS {vr2}
VVR3 AVR3 VSS {vr3}
VVF1 AVF1 VSS {vf1}
VVF2 AVF2 VSS {vf2}
VVF3 AVF3 VSS {vf3}
RVS AVS VS 1k
RVR1 AVR1 VR1 1k
RVR2 AVR2 VR2 1k
RVR3 AVR3 VR3 1k
RVF1 AVF1 VF1 1k
RVF2 AVF2 VF2 1k
RVF3 AVF3 VF3 1k
.ends control_pins

* every static pin at the settings' code and controls
.subckt macro_pins C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17
+ VS VR1 VR2 VR3 VF1 VF2 VF3 VDD VSS
XCODE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 VDD VSS code_pins
+ word={code} high={vddd}
XCONTROL VS VR1 VR2 VR3 VF1 VF2 VF3 VSS control_pins
.ends macro_pins
