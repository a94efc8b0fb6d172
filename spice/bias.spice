* Constant-gm bias for the DCO tail

.subckt bias vdd vss vbn
* beta multiplier, 4:1, with 4 um channels so the square law holds and the supply moves the current little
XM1 core core vss vss sg13_lv_nmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM2 mirror core source vss sg13_lv_nmos w=64u l=4u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
* 2.6 kohm sets about 42 uA in each core branch
XR1 source vss vss rppd w=1u l=10u
* wide enough that the mirror keeps M2 in saturation at 1.14 V
XM3 mirror mirror vdd vdd sg13_lv_pmos w=96u l=4u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u
XM4 core mirror vdd vdd sg13_lv_pmos w=96u l=4u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u

* output branch, 2.9 times the core current into a 1/40 copy of the tail
* 280 um rather than 288 um keeps the top code's swing under 1.1 V at fast
XM5 vbn mirror vdd vdd sg13_lv_pmos w=280u l=4u ng=24 ad=53.2p as=56.7p pd=289.12u ps=313.05u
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
