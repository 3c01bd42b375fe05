.subckt gain_stage IN INB OUT VBN EN VDDA VSS

* loads, 100 ohm: the output pole stays near 12 GHz with the follower gate on it
XRL VDDA OUT VSS rppd w=6u l=1.95u
XRLB VDDA OUTB VSS rppd w=6u l=1.95u

* differential common-source pair, 3 mA a side
XM1 OUT IN S1 VSS sg13_lv_nmos w=60u l=0.13u ng=30
XM2 OUTB INB S2 VSS sg13_lv_nmos w=60u l=0.13u ng=30

* source degeneration by 1.1 pF only: first-order high-pass near 3 GHz at the low-impedance source nodes
XCS S1 S2 cap_cmim w=27u l=27u

* source sinks
XMS1 S1 VBN F1 VSS sg13_lv_nmos w=120u l=0.5u ng=60
XMS2 S2 VBN F2 VSS sg13_lv_nmos w=120u l=0.5u ng=60

* power-down footers, as in the combiner
XMF1 F1 EN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60
XMF2 F2 EN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60

* wire loads
XWO OUT VSS cparasitic c=6f
XWOB OUTB VSS cparasitic c=4f
.ends gain_stage
