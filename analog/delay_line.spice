.subckt delay_line TRIG EN VS VR1 VR2 VR3 VF1 VF2 VF3 RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3 VDDD VSS

* enable
XMPEN ENB EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPENP ENP ENB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNENP ENP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* trig gating
XMPG1 TRIGB TRIG VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPG2 TRIGB EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNG1 TRIGB TRIG GATE_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNG2 GATE_M EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPG3 GATED TRIGB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNG3 GATED TRIGB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* set pulse on the rising edge
XMPE1 EDGE1 GATED VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNE1 EDGE1 GATED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPE2 EDGE2 EDGE1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNE2 EDGE2 EDGE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPE3 EDGE3 EDGE2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNE3 EDGE3 EDGE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPSET1 SETB GATED VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPSET2 SETB EDGE3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNSET1 SETB GATED SET_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNSET2 SET_M EDGE3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* latch
XMPL1 FIRE SETB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPL2 FIRE FIREB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNL1 FIRE SETB LATCH_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNL2 LATCH_M FIREB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPL3 FIREB RESETB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
* fire_n switches low and the reset nand needs fire near the rail. Without this skew the
* operating point can settle with the whole latch loop at mid-rail at the hot corners.
XMPL4 FIREB FIRE VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPL5 FIREB EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNL3 FIREB RESETB LATCH_N1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNL4 LATCH_N1 FIRE LATCH_N2 VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNL5 LATCH_N2 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPL6 FIRE_N FIRE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNL6 FIRE_N FIRE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPL7 LAUNCH FIRE_N VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNL7 LAUNCH FIRE_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* replica of the series stages, so the internal pulse is 3T whatever the trig width
XMPHR1 REPLICA1_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPR1 REPLICA1 LAUNCH REPLICA1_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNR1 REPLICA1 LAUNCH REPLICA1_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFR1 REPLICA1_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMPKR1 REPLICA1 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKR1 REPLICA1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPHR2 REPLICA2_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPR2 REPLICA2 REPLICA1 REPLICA2_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNR2 REPLICA2 REPLICA1 REPLICA2_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFR2 REPLICA2_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMNKR2 REPLICA2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKR2 REPLICA2 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPHR3 RESETB_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPR3 RESETB REPLICA2 RESETB_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNR3 RESETB REPLICA2 RESETB_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFR3 RESETB_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMPKR3 RESETB EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKR3 RESETB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPRL1 REPLICA1_L REPLICA1 VDDD VDDD sg13_lv_pmos w=2.6u l=0.13u ng=2
XMNRL1 REPLICA1_L REPLICA1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPRL2 REPLICA2_L REPLICA2 VDDD VDDD sg13_lv_pmos w=2.6u l=0.13u ng=2
XMNRL2 REPLICA2_L REPLICA2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pulse former; the weak stack in the nand delays the rise of PIN by the fixed part of the reset path
XMPF1 PINB LAUNCH VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPF2 PINB RESETB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNF1 PINB LAUNCH FORM_M VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMNF2 FORM_M RESETB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMPF3 PIN PINB VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNF3 PIN PINB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* series stages; starving devices wide enough for about 12 % unstarved cost
XMPHS1 TAP1_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPS1 TAP1 PIN TAP1_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNS1 TAP1 PIN TAP1_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFS1 TAP1_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMPKS1 TAP1 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKS1 TAP1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPHS2 TAP2_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPS2 TAP2 TAP1 TAP2_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNS2 TAP2 TAP1 TAP2_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFS2 TAP2_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMNKS2 TAP2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKS2 TAP2 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPHS3 TAP3_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPS3 TAP3 TAP2 TAP3_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNS3 TAP3 TAP2 TAP3_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFS3 TAP3_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMPKS3 TAP3 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKS3 TAP3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPHS4 TAP4_H VSP VDDD VDDD sg13_lv_pmos w=52u l=0.2u ng=26
XMPS4 TAP4 TAP3 TAP4_H VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNS4 TAP4 TAP3 TAP4_F VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMNFS4 TAP4_F VS VSS VSS sg13_lv_nmos w=38u l=0.2u ng=19
XMNKS4 TAP4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKS4 TAP4 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPS5 TAP4_L TAP4 VDDD VDDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XMNS5 TAP4_L TAP4 VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2

* series mirror; the diode ratio balances rise and fall delay at every vs
XMNMS VSP_M VS VSS VSS sg13_lv_nmos w=6.4u l=0.2u ng=4
XMNMSE VSP EN VSP_M VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPMS VSP VSP VDDD VDDD sg13_lv_pmos w=8u l=0.2u ng=4
XMPMSE VSP EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap 1; the lead stage is a shunt stage with its starving held fully on, so the sub-pulse
* width is the shunt delay less the lead delay and every output has the same gate depth
XMPAT1 T1_A TAP1 VDDD VDDD sg13_lv_pmos w=2.6u l=0.13u ng=2
XMNAT1 T1_A TAP1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBT1 TAP1_S T1_A VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNBT1 TAP1_S T1_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNGT1 TAP1_I VDDD T1_A VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPGT1 TAP1_I VSS T1_A VDDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XMPXT1 TAP1_I TAP1_S VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNXT1 TAP1_I TAP1_S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPYT1 TAP1_S TAP1_I VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNYT1 TAP1_S TAP1_I VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPHH1 SHUNT1_H VRP1 VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPH1 SHUNT1 TAP1_S SHUNT1_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH1 SHUNT1 TAP1_S SHUNT1_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFH1 SHUNT1_F VF1 VSS VSS sg13_lv_nmos w=1.7u l=0.4u ng=1 ; vf near 0.65 V
XMNTH1 SHUNT1_F VS VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1 ; vs share keeps the width over the corners
XMNKH1 SHUNT1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKH1 SHUNT1 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPHJ1 LEAD1_H ENB VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPJ1 LEAD1 TAP1_I LEAD1_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNJ1 LEAD1 TAP1_I LEAD1_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFJ1 LEAD1_F ENP VSS VSS sg13_lv_nmos w=6u l=0.4u ng=3
XMPKJ1 LEAD1 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKJ1 LEAD1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAH1 H1_A SHUNT1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAH1 H1_A SHUNT1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCH1 H1_C H1_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCH1 H1_C H1_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBH1 RE1 H1_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBH1 RE1 H1_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGH1 FE1 VDDD H1_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGH1 FE1 VSS H1_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXH1 RE1 FE1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXH1 RE1 FE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYH1 FE1 RE1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYH1 FE1 RE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPAJ1 J1_A LEAD1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAJ1 J1_A LEAD1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCJ1 J1_C J1_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCJ1 J1_C J1_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBJ1 RS1 J1_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBJ1 RS1 J1_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGJ1 FS1 VDDD J1_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGJ1 FS1 VSS J1_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXJ1 RS1 FS1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXJ1 RS1 FS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYJ1 FS1 RS1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYJ1 FS1 RS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNMR1 VRP1_M VR1 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ; vr near 0.65 V
XMNMT1 VRP1_M VS VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XMNMRE1 VRP1 EN VRP1_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPMR1 VRP1 VRP1 VDDD VDDD sg13_lv_pmos w=2u l=0.4u ng=1
XMPMRE1 VRP1 EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap 2; true and complement swapped, so every R edge is a rising shunt output
XMPAT2 T2_A TAP2 VDDD VDDD sg13_lv_pmos w=2.6u l=0.13u ng=2
XMNAT2 T2_A TAP2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBT2 TAP2_S T2_A VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNBT2 TAP2_S T2_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNGT2 TAP2_I VDDD T2_A VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPGT2 TAP2_I VSS T2_A VDDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XMPXT2 TAP2_I TAP2_S VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNXT2 TAP2_I TAP2_S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPYT2 TAP2_S TAP2_I VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNYT2 TAP2_S TAP2_I VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPHH2 SHUNT2_H VRP2 VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPH2 SHUNT2 TAP2_I SHUNT2_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH2 SHUNT2 TAP2_I SHUNT2_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFH2 SHUNT2_F VF2 VSS VSS sg13_lv_nmos w=1.7u l=0.4u ng=1
XMNTH2 SHUNT2_F VS VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XMNKH2 SHUNT2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKH2 SHUNT2 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPHJ2 LEAD2_H ENB VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPJ2 LEAD2 TAP2_S LEAD2_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNJ2 LEAD2 TAP2_S LEAD2_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFJ2 LEAD2_F ENP VSS VSS sg13_lv_nmos w=6u l=0.4u ng=3
XMPKJ2 LEAD2 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKJ2 LEAD2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAH2 H2_A SHUNT2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAH2 H2_A SHUNT2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCH2 H2_C H2_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCH2 H2_C H2_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBH2 RE2 H2_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBH2 RE2 H2_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGH2 FE2 VDDD H2_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGH2 FE2 VSS H2_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXH2 RE2 FE2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXH2 RE2 FE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYH2 FE2 RE2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYH2 FE2 RE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPAJ2 J2_A LEAD2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAJ2 J2_A LEAD2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCJ2 J2_C J2_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCJ2 J2_C J2_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBJ2 RS2 J2_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBJ2 RS2 J2_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGJ2 FS2 VDDD J2_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGJ2 FS2 VSS J2_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXJ2 RS2 FS2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXJ2 RS2 FS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYJ2 FS2 RS2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYJ2 FS2 RS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNMR2 VRP2_M VR2 VSS VSS sg13_lv_nmos w=0.45u l=0.8u ng=1 ; wider, the shunt input comes through the pass gate
XMNMT2 VRP2_M VS VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1
XMNMRE2 VRP2 EN VRP2_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPMR2 VRP2 VRP2 VDDD VDDD sg13_lv_pmos w=2u l=0.4u ng=1
XMPMRE2 VRP2 EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap 3
XMPAT3 T3_A TAP3 VDDD VDDD sg13_lv_pmos w=2.6u l=0.13u ng=2
XMNAT3 T3_A TAP3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBT3 TAP3_S T3_A VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNBT3 TAP3_S T3_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNGT3 TAP3_I VDDD T3_A VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPGT3 TAP3_I VSS T3_A VDDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XMPXT3 TAP3_I TAP3_S VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNXT3 TAP3_I TAP3_S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPYT3 TAP3_S TAP3_I VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNYT3 TAP3_S TAP3_I VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPHH3 SHUNT3_H VRP3 VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPH3 SHUNT3 TAP3_S SHUNT3_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH3 SHUNT3 TAP3_S SHUNT3_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFH3 SHUNT3_F VF3 VSS VSS sg13_lv_nmos w=1.7u l=0.4u ng=1
XMNTH3 SHUNT3_F VS VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XMNKH3 SHUNT3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKH3 SHUNT3 VDDD VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPHJ3 LEAD3_H ENB VDDD VDDD sg13_lv_pmos w=12u l=0.4u ng=6
XMPJ3 LEAD3 TAP3_I LEAD3_H VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNJ3 LEAD3 TAP3_I LEAD3_F VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMNFJ3 LEAD3_F ENP VSS VSS sg13_lv_nmos w=6u l=0.4u ng=3
XMPKJ3 LEAD3 EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNKJ3 LEAD3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAH3 H3_A SHUNT3 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAH3 H3_A SHUNT3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCH3 H3_C H3_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCH3 H3_C H3_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBH3 RE3 H3_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBH3 RE3 H3_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGH3 FE3 VDDD H3_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGH3 FE3 VSS H3_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXH3 RE3 FE3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXH3 RE3 FE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYH3 FE3 RE3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYH3 FE3 RE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPAJ3 J3_A LEAD3 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2
XMNAJ3 J3_A LEAD3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPCJ3 J3_C J3_A VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNCJ3 J3_C J3_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPBJ3 RS3 J3_C VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNBJ3 RS3 J3_C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNGJ3 FS3 VDDD J3_C VSS sg13_lv_nmos w=2.7u l=0.13u ng=2
XMPGJ3 FS3 VSS J3_C VDDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XMPXJ3 RS3 FS3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNXJ3 RS3 FS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPYJ3 FS3 RS3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNYJ3 FS3 RS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNMR3 VRP3_M VR3 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XMNMT3 VRP3_M VS VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XMNMRE3 VRP3 EN VRP3_M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPMR3 VRP3 VRP3 VDDD VDDD sg13_lv_pmos w=2u l=0.4u ng=1
XMPMRE3 VRP3 EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* decoupling of the starving gates
XCVSP VSP VDDD cap_cmim w=8u l=8u
XCVRP1 VRP1 VDDD cap_cmim w=8u l=8u
XCVRP2 VRP2 VDDD cap_cmim w=8u l=8u
XCVRP3 VRP3 VDDD cap_cmim w=8u l=8u

* wire loads
XWTAP1 TAP1 VSS cparasitic c=5f
XWTAP2 TAP2 VSS cparasitic c=5f
XWTAP3 TAP3 VSS cparasitic c=5f
XWPIN PIN VSS cparasitic c=5f
XWREPLICA1 REPLICA1 VSS cparasitic c=5f
XWREPLICA2 REPLICA2 VSS cparasitic c=5f
XWRESETB RESETB VSS cparasitic c=5f
XWSHUNT1 SHUNT1 VSS cparasitic c=5f
XWLEAD1 LEAD1 VSS cparasitic c=5f
XWSHUNT2 SHUNT2 VSS cparasitic c=5f
XWLEAD2 LEAD2 VSS cparasitic c=5f
XWSHUNT3 SHUNT3 VSS cparasitic c=5f
XWLEAD3 LEAD3 VSS cparasitic c=5f
XWVS VS VSS cparasitic c=20f
XWVSP VSP VSS cparasitic c=20f
XWVR1 VR1 VSS cparasitic c=20f
XWVR2 VR2 VSS cparasitic c=20f
XWVR3 VR3 VSS cparasitic c=20f
XWVF1 VF1 VSS cparasitic c=20f
XWVF2 VF2 VSS cparasitic c=20f
XWVF3 VF3 VSS cparasitic c=20f
.ends delay_line
