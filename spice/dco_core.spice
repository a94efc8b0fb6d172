* LC core: complementary cross-coupled pair, NMOS tail and the fixed tank capacitor

.subckt dco_core tank_p tank_n vbn vdd vss
* cross-coupled pairs, wide enough to pass 5 mA at ss, 125 C and 1.14 V with a 0.15 V tail
XMn1 tank_p tank_n tail vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u
XMn2 tank_n tank_p tail vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u
* PMOS 2.5 times the NMOS puts the tank common mode near 0.7 V
XMp1 tank_p tank_n vdd vdd sg13_lv_pmos w=320u l=0.13u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u
XMp2 tank_n tank_p vdd vdd sg13_lv_pmos w=320u l=0.13u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u

* tail, 40 times the 8 um reference in bias
* The tail node has no capacitor of its own: 0.6 pF there turned swing into frequency and raised the
* supply pushing by a third.
XMt tail vbn vss vss sg13_lv_nmos w=320u l=0.26u ng=40 ad=60.8p as=63.2p pd=335.2u ps=351.8u

* 1 pF on the tail gate, with the bias diode's 0.7 kohm, filters the bias above 200 MHz
XCg vbn vss cap_cmim w=26u l=26u

* fixed part of the tank, puts PVT code 64 near 3.13 GHz at typical with the fine banks large
* Cut from 1.26 to 0.64 pF for the 0.6 pF that the 128-unit acquisition bank adds at mid-code.
XCfix tank_p tank_n cap_cmim w=20.65u l=20.65u

* wiring
XCwp tank_p vss cparasitic c=6f
XCwn tank_n vss cparasitic c=6f
XCwt tail vss cparasitic c=4f
.ends dco_core
