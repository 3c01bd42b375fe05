.subckt tap_bank IN OUT B2 B1 B0 VB600 VDDA VSS

* divider: 250 fF coupling and 300 fF shunt, with the units' 36 fF of gate, give 0.43 of the nor swing,
* because the nor reaches only about 0.9 of the supply in a 45 ps sub-pulse
XCC IN G cap_cmim w=12.85u l=12.85u
XCG G VSS cap_cmim w=14u l=14u

* gate bias, about 0.6 kohm, so the gate node settles with a time constant under 1 ns at ss_cold
XRG VB600 G VSS rhigh w=1u l=0.35u

* bit inverters
XMP2 B2N B2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 B2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 B1N B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 B1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 B0N B0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMN0 B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* seven units, each always conducting and steered to OUT or VDDA, so gate load and drain stay fixed.
* 4u gives about 0.6 mA at the sub-pulse peak, 38 mV a unit at LA; wider units drive the pair
* into compression (see the note on the pad amplitude)
XU1 D1 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS1 OUT B2 D1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT1 VDDA B2N D1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU2 D2 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS2 OUT B2 D2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT2 VDDA B2N D2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU3 D3 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS3 OUT B2 D3 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT3 VDDA B2N D3 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU4 D4 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS4 OUT B2 D4 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT4 VDDA B2N D4 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU5 D5 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS5 OUT B1 D5 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT5 VDDA B1N D5 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU6 D6 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS6 OUT B1 D6 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT6 VDDA B1N D6 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XU7 D7 G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS7 OUT B0 D7 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT7 VDDA B0N D7 VSS sg13_lv_nmos w=4u l=0.13u ng=2

* wire loads
XWG G VSS cparasitic c=5f
XWO OUT VSS cparasitic c=6f
.ends tap_bank
