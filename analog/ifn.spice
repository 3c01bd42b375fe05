.subckt ifn RS1 RE1 FS1 FE1 RS2 RE2 FS2 FE2 RS3 RE3 FS3 FE3 S1 S2 S3 S4 S5 S6 EN VDDD VSS

* supply gate: the wide fast gates below leak about 4.5 uA at ff_hot, so power-down cuts their
* supply with a long header that leaks a tenth as much per um. the decap on the gated rail
* carries the sub-pulse peaks, and the header only the mean current
XMPEN ENB EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMNEN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPH VG ENB VDDD VDDD sg13_lv_pmos w=1200u l=0.3u ng=240
XCG1 VG VSS cap_cmim w=60u l=60u
XCG2 VG VSS cap_cmim w=60u l=60u

* s1: each edge is buffered on its own and the pulse is formed only in the last gate,
* because a 40 ps pulse does not survive a chain of gates in this process.
* the chains are skewed for the edge that makes the pulse: start rising in, falling at
* the nor; end falling in, rising at the nor. the first inverters are alike, so every
* delay-line output sees the same load
XPA11 A11 RS1 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA11 A11 RS1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA12 A12 A11 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA12 A12 A11 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA13 A13 A12 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA13 A13 A12 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB11 B11 RE1 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB11 B11 RE1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB12 B12 B11 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB12 B12 B11 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB13 B13 B12 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB13 B13 B12 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* nor; the start device sits next to the output so the pulse starts from a charged stack,
* and its nmos only holds the output low between pulses
XPN1B Q1 B13 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN1A S1 A13 Q1 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN1A S1 A13 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN1B S1 B13 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW1 S1 VSS cparasitic c=10f

* s2
XPA21 A21 RS2 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA21 A21 RS2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA22 A22 A21 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA22 A22 A21 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA23 A23 A22 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA23 A23 A22 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB21 B21 RE2 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB21 B21 RE2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB22 B22 B21 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB22 B22 B21 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB23 B23 B22 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB23 B23 B22 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPN2B Q2 B23 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN2A S2 A23 Q2 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN2A S2 A23 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN2B S2 B23 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW2 S2 VSS cparasitic c=10f

* s3
XPA31 A31 RS3 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA31 A31 RS3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA32 A32 A31 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA32 A32 A31 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA33 A33 A32 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA33 A33 A32 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB31 B31 RE3 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB31 B31 RE3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB32 B32 B31 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB32 B32 B31 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB33 B33 B32 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB33 B33 B32 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPN3B Q3 B33 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN3A S3 A33 Q3 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN3A S3 A33 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN3B S3 B33 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW3 S3 VSS cparasitic c=10f

* s4
XPA41 A41 FS1 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA41 A41 FS1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA42 A42 A41 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA42 A42 A41 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA43 A43 A42 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA43 A43 A42 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB41 B41 FE1 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB41 B41 FE1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB42 B42 B41 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB42 B42 B41 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB43 B43 B42 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB43 B43 B42 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPN4B Q4 B43 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN4A S4 A43 Q4 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN4A S4 A43 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN4B S4 B43 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW4 S4 VSS cparasitic c=10f

* s5
XPA51 A51 FS2 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA51 A51 FS2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA52 A52 A51 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA52 A52 A51 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA53 A53 A52 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA53 A53 A52 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB51 B51 FE2 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB51 B51 FE2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB52 B52 B51 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB52 B52 B51 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB53 B53 B52 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB53 B53 B52 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPN5B Q5 B53 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN5A S5 A53 Q5 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN5A S5 A53 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN5B S5 B53 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW5 S5 VSS cparasitic c=10f

* s6
XPA61 A61 FS3 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNA61 A61 FS3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPA62 A62 A61 VG VDDD sg13_lv_pmos w=28u l=0.13u ng=14
XNA62 A62 A61 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPA63 A63 A62 VG VDDD sg13_lv_pmos w=16u l=0.13u ng=8
XNA63 A63 A62 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XPB61 B61 FE3 VG VDDD sg13_lv_pmos w=6u l=0.13u ng=3
XNB61 B61 FE3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XPB62 B62 B61 VG VDDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB62 B62 B61 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPB63 B63 B62 VG VDDD sg13_lv_pmos w=64u l=0.13u ng=32
XNB63 B63 B62 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XPN6B Q6 B63 VG VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XPN6A S6 A63 Q6 VDDD sg13_lv_pmos w=120u l=0.13u ng=60
XNN6A S6 A63 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNN6B S6 B63 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XW6 S6 VSS cparasitic c=10f
.ends ifn
