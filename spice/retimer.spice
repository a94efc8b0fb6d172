* fref retimed on both ckv edges, with a count sample for each

.subckt retimer fref ckv q0 q1 q2 q3 q4 ckr r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd vss

* inverted ckv for the falling-edge flops
* One flop design on both edges keeps the two paths alike. The inverter moves the falling-edge samples a
* gate delay later, which only adds to the counter's setup margin. 6 um over 12 um for seven flop clocks,
* about 60 fF.
XMckn ckvb ckv vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.26p as=1.26p pd=9.26u ps=9.26u $ 2:1 p to n for equal edges
XMckp ckvb ckv vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.52p pd=13.74u ps=18.52u
XCwckvb ckvb vss cparasitic c=5f

* count on every falling edge
Xp0 q0 ckvb p0n vdd vss retimer_flop
Xp1 q1 ckvb p1n vdd vss retimer_flop
Xp2 q2 ckvb p2n vdd vss retimer_flop
Xp3 q3 ckvb p3n vdd vss retimer_flop
Xp4 q4 ckvb p4n vdd vss retimer_flop

* static copies, so no latch ever shares charge with a floating flop output
XMs0n p0 p0n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n and twice the p, two latch inputs
XMs0p p0 p0n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMs1n p1 p1n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n and twice the p, two latch inputs
XMs1p p1 p1n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMs2n p2 p2n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n and twice the p, two latch inputs
XMs2p p2 p2n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMs3n p3 p3n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n and twice the p, two latch inputs
XMs3p p3 p3n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMs4n p4 p4n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n and twice the p, two latch inputs
XMs4p p4 p4n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* path A, rising edges
Xa1 fref ckv a1n vdd vss retimer_flop
Xa2 a1n ckv a2 vdd vss retimer_flop
* A third stage holds ckr back a cycle, so an f sample taken on the falling edge after the edge that a1
* resolved on has settled a whole cycle before ckr rises.
Xa3 a2 ckv a3n vdd vss retimer_flop
XMckrn ckr a3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ckr only drives the logic clock input
XMckrp ckr a3n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* r gate, a1 and not a2
* It is open for the cycle that a1 had to resolve in, which takes in the falling-edge sample, and ends as a2
* rises. p holds that sample for another half cycle, so the close is never a race.
XMgrna gr a1n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum n, parallel pull-down
XMgrnb gr a2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMgrpa grm a1n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u $ four times n, a stack of two, so gr rises as fast as it falls
XMgrpb gr a2 grm vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMgrin grb gr vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ grb drives five latch pmos gates
XMgrip grb gr vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u
XCwgr gr vss cparasitic c=3f
XCwgrb grb vss cparasitic c=3f

* path B, falling edges
* fref goes to b1 as it is, so a rising fref only has to pull x down, which keeps path B's setup near
* path A's. Inverting b1n afterwards gives the f gate both inputs at the right sense.
Xb1 fref ckvb b1n vdd vss retimer_flop
XMb1in b1 b1n vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ as grin, b1 drives b2 and the f gate
XMb1ip b1 b1n vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u
Xb2 b1 ckvb b2n vdd vss retimer_flop

* f gate, b1 and not b2 while ckv is high
* b1 and not b2 spans the falling edge where p takes its next sample, so ckv itself shuts the window at that
* edge, at least two gate delays before p moves. The 4 um stack opens the window early enough for the
* latches at ss.
XMgfna gfb ckv gfm1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
XMgfnb gfm1 b1 gfm2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
XMgfnc gfm2 b2n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
XMgfpa gfb ckv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ckv ends the window, so its pull-up is the widest
XMgfpb gfb b1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMgfpc gfb b2n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMgfin gf gfb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ gf drives five latch nmos gates
XMgfip gf gfb vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XCwgf gf vss cparasitic c=3f
XCwgfb gfb vss cparasitic c=3f

* r latches
Xr0 p0 gr grb r0 vdd vss retimer_latch
Xr1 p1 gr grb r1 vdd vss retimer_latch
Xr2 p2 gr grb r2 vdd vss retimer_latch
Xr3 p3 gr grb r3 vdd vss retimer_latch
Xr4 p4 gr grb r4 vdd vss retimer_latch

* f latches
Xf0 p0 gf gfb f0 vdd vss retimer_latch
Xf1 p1 gf gfb f1 vdd vss retimer_latch
Xf2 p2 gf gfb f2 vdd vss retimer_latch
Xf3 p3 gf gfb f3 vdd vss retimer_latch
Xf4 p4 gf gfb f4 vdd vss retimer_latch

.ends retimer


* rising-edge TSPC flip-flop, inverted dynamic output
* tspc_dff at about half its size and in the same order, enough for the light loads here
.subckt retimer_flop d ck qb vdd vss
XMp1 a1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack of two at twice the n to match Mn3
XMp2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn3 x d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum, only pulls x down
XMp4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge, half of tspc_dff
XMn6 y ck b2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, sets the evaluate delay
XMn5 b2 x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp7 qb y vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.3625p as=0.85p pd=3.08u ps=6.36u $ output pull-up, the widest device, it sets clock to q
XMn8 qb ck b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ stack of two, 1.5 um as Mn6
XMn9 b3 y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends retimer_flop


* static latch, transparent while g is high, q = d
* minimum devices, the window is at least 100 ps at ss
.subckt retimer_latch d g gb q vdd vss
XMin d g n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum pass gate
XMip d gb n vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMon o n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum inverter
XMop o n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMqn q o vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ output, twice the p
XMqp q o vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMkn q gb n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak feedback, 0.3 um so the pass gate always wins
XMkp q g n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends retimer_latch
