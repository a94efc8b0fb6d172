* Acquisition bank: 128 thermometer-coded PMOS varactor units

.subckt bank_acq_unit tank_p tank_n code vdd
* inversion-mode varactors with the gate on the tank, source and drain on the code pin and the well at vdd
* 5.4 um by 0.32 um gives about 2.07 MHz a unit at PVT 64 (4 um gave 1.55 MHz, typical), so that 128 units
* span twice the drift ramp plus a PVT step
XMp code tank_p code vdd sg13_lv_pmos w=5.4u l=0.32u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XMn code tank_n code vdd sg13_lv_pmos w=5.4u l=0.32u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
.ends bank_acq_unit

.subckt bank_acq vdd vss tank_p tank_n a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
+ a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47
+ a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63
+ a64 a65 a66 a67 a68 a69 a70 a71 a72 a73 a74 a75 a76 a77 a78 a79
+ a80 a81 a82 a83 a84 a85 a86 a87 a88 a89 a90 a91 a92 a93 a94 a95
+ a96 a97 a98 a99 a100 a101 a102 a103 a104 a105 a106 a107 a108 a109 a110 a111
+ a112 a113 a114 a115 a116 a117 a118 a119 a120 a121 a122 a123 a124 a125 a126 a127
Xa0 tank_p tank_n a0 vdd bank_acq_unit
Xa1 tank_p tank_n a1 vdd bank_acq_unit
Xa2 tank_p tank_n a2 vdd bank_acq_unit
Xa3 tank_p tank_n a3 vdd bank_acq_unit
Xa4 tank_p tank_n a4 vdd bank_acq_unit
Xa5 tank_p tank_n a5 vdd bank_acq_unit
Xa6 tank_p tank_n a6 vdd bank_acq_unit
Xa7 tank_p tank_n a7 vdd bank_acq_unit
Xa8 tank_p tank_n a8 vdd bank_acq_unit
Xa9 tank_p tank_n a9 vdd bank_acq_unit
Xa10 tank_p tank_n a10 vdd bank_acq_unit
Xa11 tank_p tank_n a11 vdd bank_acq_unit
Xa12 tank_p tank_n a12 vdd bank_acq_unit
Xa13 tank_p tank_n a13 vdd bank_acq_unit
Xa14 tank_p tank_n a14 vdd bank_acq_unit
Xa15 tank_p tank_n a15 vdd bank_acq_unit
Xa16 tank_p tank_n a16 vdd bank_acq_unit
Xa17 tank_p tank_n a17 vdd bank_acq_unit
Xa18 tank_p tank_n a18 vdd bank_acq_unit
Xa19 tank_p tank_n a19 vdd bank_acq_unit
Xa20 tank_p tank_n a20 vdd bank_acq_unit
Xa21 tank_p tank_n a21 vdd bank_acq_unit
Xa22 tank_p tank_n a22 vdd bank_acq_unit
Xa23 tank_p tank_n a23 vdd bank_acq_unit
Xa24 tank_p tank_n a24 vdd bank_acq_unit
Xa25 tank_p tank_n a25 vdd bank_acq_unit
Xa26 tank_p tank_n a26 vdd bank_acq_unit
Xa27 tank_p tank_n a27 vdd bank_acq_unit
Xa28 tank_p tank_n a28 vdd bank_acq_unit
Xa29 tank_p tank_n a29 vdd bank_acq_unit
Xa30 tank_p tank_n a30 vdd bank_acq_unit
Xa31 tank_p tank_n a31 vdd bank_acq_unit
Xa32 tank_p tank_n a32 vdd bank_acq_unit
Xa33 tank_p tank_n a33 vdd bank_acq_unit
Xa34 tank_p tank_n a34 vdd bank_acq_unit
Xa35 tank_p tank_n a35 vdd bank_acq_unit
Xa36 tank_p tank_n a36 vdd bank_acq_unit
Xa37 tank_p tank_n a37 vdd bank_acq_unit
Xa38 tank_p tank_n a38 vdd bank_acq_unit
Xa39 tank_p tank_n a39 vdd bank_acq_unit
Xa40 tank_p tank_n a40 vdd bank_acq_unit
Xa41 tank_p tank_n a41 vdd bank_acq_unit
Xa42 tank_p tank_n a42 vdd bank_acq_unit
Xa43 tank_p tank_n a43 vdd bank_acq_unit
Xa44 tank_p tank_n a44 vdd bank_acq_unit
Xa45 tank_p tank_n a45 vdd bank_acq_unit
Xa46 tank_p tank_n a46 vdd bank_acq_unit
Xa47 tank_p tank_n a47 vdd bank_acq_unit
Xa48 tank_p tank_n a48 vdd bank_acq_unit
Xa49 tank_p tank_n a49 vdd bank_acq_unit
Xa50 tank_p tank_n a50 vdd bank_acq_unit
Xa51 tank_p tank_n a51 vdd bank_acq_unit
Xa52 tank_p tank_n a52 vdd bank_acq_unit
Xa53 tank_p tank_n a53 vdd bank_acq_unit
Xa54 tank_p tank_n a54 vdd bank_acq_unit
Xa55 tank_p tank_n a55 vdd bank_acq_unit
Xa56 tank_p tank_n a56 vdd bank_acq_unit
Xa57 tank_p tank_n a57 vdd bank_acq_unit
Xa58 tank_p tank_n a58 vdd bank_acq_unit
Xa59 tank_p tank_n a59 vdd bank_acq_unit
Xa60 tank_p tank_n a60 vdd bank_acq_unit
Xa61 tank_p tank_n a61 vdd bank_acq_unit
Xa62 tank_p tank_n a62 vdd bank_acq_unit
Xa63 tank_p tank_n a63 vdd bank_acq_unit
Xa64 tank_p tank_n a64 vdd bank_acq_unit
Xa65 tank_p tank_n a65 vdd bank_acq_unit
Xa66 tank_p tank_n a66 vdd bank_acq_unit
Xa67 tank_p tank_n a67 vdd bank_acq_unit
Xa68 tank_p tank_n a68 vdd bank_acq_unit
Xa69 tank_p tank_n a69 vdd bank_acq_unit
Xa70 tank_p tank_n a70 vdd bank_acq_unit
Xa71 tank_p tank_n a71 vdd bank_acq_unit
Xa72 tank_p tank_n a72 vdd bank_acq_unit
Xa73 tank_p tank_n a73 vdd bank_acq_unit
Xa74 tank_p tank_n a74 vdd bank_acq_unit
Xa75 tank_p tank_n a75 vdd bank_acq_unit
Xa76 tank_p tank_n a76 vdd bank_acq_unit
Xa77 tank_p tank_n a77 vdd bank_acq_unit
Xa78 tank_p tank_n a78 vdd bank_acq_unit
Xa79 tank_p tank_n a79 vdd bank_acq_unit
Xa80 tank_p tank_n a80 vdd bank_acq_unit
Xa81 tank_p tank_n a81 vdd bank_acq_unit
Xa82 tank_p tank_n a82 vdd bank_acq_unit
Xa83 tank_p tank_n a83 vdd bank_acq_unit
Xa84 tank_p tank_n a84 vdd bank_acq_unit
Xa85 tank_p tank_n a85 vdd bank_acq_unit
Xa86 tank_p tank_n a86 vdd bank_acq_unit
Xa87 tank_p tank_n a87 vdd bank_acq_unit
Xa88 tank_p tank_n a88 vdd bank_acq_unit
Xa89 tank_p tank_n a89 vdd bank_acq_unit
Xa90 tank_p tank_n a90 vdd bank_acq_unit
Xa91 tank_p tank_n a91 vdd bank_acq_unit
Xa92 tank_p tank_n a92 vdd bank_acq_unit
Xa93 tank_p tank_n a93 vdd bank_acq_unit
Xa94 tank_p tank_n a94 vdd bank_acq_unit
Xa95 tank_p tank_n a95 vdd bank_acq_unit
Xa96 tank_p tank_n a96 vdd bank_acq_unit
Xa97 tank_p tank_n a97 vdd bank_acq_unit
Xa98 tank_p tank_n a98 vdd bank_acq_unit
Xa99 tank_p tank_n a99 vdd bank_acq_unit
Xa100 tank_p tank_n a100 vdd bank_acq_unit
Xa101 tank_p tank_n a101 vdd bank_acq_unit
Xa102 tank_p tank_n a102 vdd bank_acq_unit
Xa103 tank_p tank_n a103 vdd bank_acq_unit
Xa104 tank_p tank_n a104 vdd bank_acq_unit
Xa105 tank_p tank_n a105 vdd bank_acq_unit
Xa106 tank_p tank_n a106 vdd bank_acq_unit
Xa107 tank_p tank_n a107 vdd bank_acq_unit
Xa108 tank_p tank_n a108 vdd bank_acq_unit
Xa109 tank_p tank_n a109 vdd bank_acq_unit
Xa110 tank_p tank_n a110 vdd bank_acq_unit
Xa111 tank_p tank_n a111 vdd bank_acq_unit
Xa112 tank_p tank_n a112 vdd bank_acq_unit
Xa113 tank_p tank_n a113 vdd bank_acq_unit
Xa114 tank_p tank_n a114 vdd bank_acq_unit
Xa115 tank_p tank_n a115 vdd bank_acq_unit
Xa116 tank_p tank_n a116 vdd bank_acq_unit
Xa117 tank_p tank_n a117 vdd bank_acq_unit
Xa118 tank_p tank_n a118 vdd bank_acq_unit
Xa119 tank_p tank_n a119 vdd bank_acq_unit
Xa120 tank_p tank_n a120 vdd bank_acq_unit
Xa121 tank_p tank_n a121 vdd bank_acq_unit
Xa122 tank_p tank_n a122 vdd bank_acq_unit
Xa123 tank_p tank_n a123 vdd bank_acq_unit
Xa124 tank_p tank_n a124 vdd bank_acq_unit
Xa125 tank_p tank_n a125 vdd bank_acq_unit
Xa126 tank_p tank_n a126 vdd bank_acq_unit
Xa127 tank_p tank_n a127 vdd bank_acq_unit
.ends bank_acq
