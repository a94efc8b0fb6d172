* Constant-gm bias for the DCO tail

.subckt bias vdd vss vbn
* beta multiplier, 4:1, with 2 um channels so the square law holds and the supply moves the current little
XM1 core core vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM2 mirror core source vss sg13_lv_nmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* 2.6 kohm sets about 42 uA in each core branch
XR1 source vss vss rppd w=1u l=10u
* wide enough that the mirror keeps M2 in saturation at 1.14 V
XM3 mirror mirror vdd vdd sg13_lv_pmos w=48u l=2u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
XM4 core mirror vdd vdd sg13_lv_pmos w=48u l=2u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* output branch, 2.9 times the core current into a 1/40 copy of the tail
* 140 um rather than 144 um keeps the top code's swing under 1.1 V at fast
XM5 vbn mirror vdd vdd sg13_lv_pmos w=140u l=2u ng=12 ad=26.6p as=30.1p pd=144.56u ps=168.49u
XM6 vbn vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* start-up, pulls the mirror down while the core node is low
XMs1 mirror start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* a 10 um pull-up against a 4 um sense device keeps the start node near ground in operation
XMs2 start vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMs3 start core vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wiring
XCwc core vss cparasitic c=2f
XCwm mirror vss cparasitic c=3f
XCws source vss cparasitic c=1f
.ends bias
