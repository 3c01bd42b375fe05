.subckt out_follower IN PAD EN_OUT VBN VDDA VSS

* follower, 8 mA, for gm well above the 50 ohm load
XM1 VDDA IN SRC VSS sg13_lv_nmos w=240u l=0.13u ng=120

* sink gate follows VBN only while EN_OUT is high, else it is held at VSS
* the gate switches are wide so the 320u sink gate charges within the wake-up budget at ss_cold
XMPI ENB EN_OUT VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XMNI ENB EN_OUT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMTN VBN EN_OUT SG VSS sg13_lv_nmos w=40u l=0.13u ng=20
XMTP VBN ENB SG VDDA sg13_lv_pmos w=40u l=0.13u ng=20
XMOFF SG ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS SRC SG FT VSS sg13_lv_nmos w=320u l=0.5u ng=160

* power-down footer, as in the combiner
XMF FT EN_OUT VSS VSS sg13_lv_nmos w=320u l=0.13u ng=160

* 10 pF to the pad, top plate on PAD
XCO PAD SRC cap_cmim w=81.6u l=81.6u

* bottom-plate and wire load
XWS SRC VSS cparasitic c=70f
XWP PAD VSS cparasitic c=10f
.ends out_follower
