.subckt bias EN_BIAS VB600 VBN VBC VDDA VSS

* enable
XMPI ENB EN_BIAS VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XMNI ENB EN_BIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPS RAIL ENB VDDA VDDA sg13_lv_pmos w=200u l=0.3u ng=40 ; l=0.3u leaks a tenth of l=0.13u per um at ff_hot

* vbn, 400 uA from 1.5 kohm
* the diode is 10% narrower than 25 uA/um because the sinks sit at 0.25 to 0.45 V against its 0.56 V
XRREF RAIL VBN VSS rppd w=2u l=11.3u
XMR VBN VBN FR VSS sg13_lv_nmos w=14.4u l=0.5u ng=8
XMFR FR EN_BIAS VSS VSS sg13_lv_nmos w=14.4u l=0.13u ng=8 ; the footer of every sink, replicated
XMOFFN VBN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* vbc, a dense diode lifted by 200 uA in 1.4 kohm
* about 0.83 V splits the tail headroom between sink and cascode at every corner
XRC1 RAIL VBC VSS rppd w=2u l=11u
XRC2 VBC XC VSS rppd w=2u l=10.8u
XMC XC XC VSS VSS sg13_lv_nmos w=8u l=0.26u ng=2
XMOFFC VBC ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* decoupling; the tail mirror needs quiet gates at 1 to 2 GHz
XDN VBN VSS cap_cmim w=20u l=20u
XDC VBC VSS cap_cmim w=20u l=20u

* vb600, 24 bank-unit replicas at the units' idle current
* the six dividers take about 3.3 pC at wake, and a 48u replica left the bank gates 11 ns
* from settling at ss_cold
XRB RAIL VB600 VSS rppd w=8u l=10.5u
XMB VB600 VB600 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
XMOFFB VB600 ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* wire loads of the bias lines across the macro
XWN VBN VSS cparasitic c=30f
XWC VBC VSS cparasitic c=20f
XWB VB600 VSS cparasitic c=40f
.ends bias
