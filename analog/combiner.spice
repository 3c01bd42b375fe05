.subckt combiner LA LB OUT OUTB VBN VBC EN VDDA VSS

* odd and even bank loads, 64 ohm each for a node pole near 20 GHz
XRLA VDDA LA VSS rppd w=8u l=1.7u
XRLB VDDA LB VSS rppd w=8u l=1.7u

* input pair, 1 mA a side near weak inversion for gm with the tail headroom left at ss_cold
XM1 OUTB LA TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=40
XM2 OUT LB TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=40

* both drains loaded alike, so the pair is read differentially and the miller load matches
XRD1 VDDA OUTB VSS rppd w=6u l=1.5u
XRD2 VDDA OUT VSS rppd w=6u l=1.5u

* cascoded tail, 2 mA; each sub-pulse reaches one input only, so the tail must stay stiff
XMC TAIL VBC CS VSS sg13_lv_nmos w=160u l=0.26u ng=40
XMS CS VBN FT VSS sg13_lv_nmos w=80u l=0.5u ng=40

* footer: a long sink leaks about 20 nA/um at ff_hot with its gate at 0 V, so power-down
* cuts it with a short device that costs about 15 mV of headroom
XMF FT EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40

* wire loads
XWLA LA VSS cparasitic c=8f
XWLB LB VSS cparasitic c=8f
XWO OUT VSS cparasitic c=5f
XWOB OUTB VSS cparasitic c=5f
XWT TAIL VSS cparasitic c=3f
.ends combiner
