* Behavioural blocks: the oscillator and counter of the settling run, fitted to the transistors at each corner,
* and the retimer, buffer and TDC stand-ins that the loop was first closed with. None is in the transistor deck.

* dco: frequency rises linearly with the voltage of every bank driver input, high for the small capacitance
.subckt behavioural_dco vdd vss tank_p tank_n p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63 a64 a65 a66 a67 a68 a69 a70 a71 a72 a73 a74 a75 a76 a77 a78 a79 a80 a81 a82 a83 a84 a85 a86 a87 a88 a89 a90 a91 a92 a93 a94 a95 a96 a97 a98 a99 a100 a101 a102 a103 a104 a105 a106 a107 a108 a109 a110 a111 a112 a113 a114 a115 a116 a117 a118 a119 a120 a121 a122 a123 a124 a125 a126 a127 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 td
+ fmin=2.85e9 kpvt=4e6 kacq=2e6 ktrk=60e3 amplitude=0.45 common=0.6
bpvt pvt vss v = {1/vdd}*(
+ 1*v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4) + 32*v(p5) + 64*v(p6))
bacq acq vss v = {1/vdd}*(
+ v(a0) + v(a1) + v(a2) + v(a3) + v(a4) + v(a5) + v(a6) + v(a7) + v(a8) + v(a9) + v(a10) +
+ v(a11) + v(a12) + v(a13) + v(a14) + v(a15) + v(a16) + v(a17) + v(a18) + v(a19) + v(a20) + v(a21) +
+ v(a22) + v(a23) + v(a24) + v(a25) + v(a26) + v(a27) + v(a28) + v(a29) + v(a30) + v(a31) + v(a32) +
+ v(a33) + v(a34) + v(a35) + v(a36) + v(a37) + v(a38) + v(a39) + v(a40) + v(a41) + v(a42) + v(a43) +
+ v(a44) + v(a45) + v(a46) + v(a47) + v(a48) + v(a49) + v(a50) + v(a51) + v(a52) + v(a53) + v(a54) +
+ v(a55) + v(a56) + v(a57) + v(a58) + v(a59) + v(a60) + v(a61) + v(a62) + v(a63) + v(a64) + v(a65) +
+ v(a66) + v(a67) + v(a68) + v(a69) + v(a70) + v(a71) + v(a72) + v(a73) + v(a74) + v(a75) + v(a76) +
+ v(a77) + v(a78) + v(a79) + v(a80) + v(a81) + v(a82) + v(a83) + v(a84) + v(a85) + v(a86) + v(a87) +
+ v(a88) + v(a89) + v(a90) + v(a91) + v(a92) + v(a93) + v(a94) + v(a95) + v(a96) + v(a97) + v(a98) +
+ v(a99) + v(a100) + v(a101) + v(a102) + v(a103) + v(a104) + v(a105) + v(a106) + v(a107) + v(a108) + v(a109) +
+ v(a110) + v(a111) + v(a112) + v(a113) + v(a114) + v(a115) + v(a116) + v(a117) + v(a118) + v(a119) + v(a120) +
+ v(a121) + v(a122) + v(a123) + v(a124) + v(a125) + v(a126) + v(a127))
btrk trk vss v = {1/vdd}*(
+ v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) +
+ v(t11) + v(t12) + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) + v(t19) + v(t20) + v(t21) +
+ v(t22) + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30) + v(t31) + v(t32) +
+ v(t33) + v(t34) + v(t35) + v(t36) + v(t37) + v(t38) + v(t39) + v(t40) + v(t41) + v(t42) + v(t43) +
+ v(t44) + v(t45) + v(t46) + v(t47) + v(t48) + v(t49) + v(t50) + v(t51) + v(t52) + v(t53) + v(t54) +
+ v(t55) + v(t56) + v(t57) + v(t58) + v(t59) + v(t60) + v(t61) + v(t62) + v(t63) + v(td))

* phase in cycles
* The integrator starts at time zero so that the operating point has no runaway node.
bphase vss phase i = (time > 0) * ({fmin} + {kpvt}*v(pvt) + {kacq}*v(acq) + {ktrk}*v(trk))
cphase phase vss 1
rphase phase vss 1e15
bp tank_p vss v = {common} + {amplitude}*sin(2*pi*v(phase))
bn tank_n vss v = {common} - {amplitude}*sin(2*pi*v(phase))
.ends

* buffer: limiting stage with a fixed delay
.subckt behavioural_buffer tank_p tank_n ckv vdd vss delay=20p
blimit drive vss v = {vdd}*0.5*(1 + tanh(6*(v(tank_p) - v(tank_n))))
rdrive drive late 1k
cdrive late vss {delay/1000}
bout ckv vss v = v(late)
.ends

* counter: 5-bit synchronous, all bits on rising ckv
.subckt behavioural_counter ckv q0 q1 q2 q3 q4 vdd vss delay=40p
aclock [ckv] [clock] behavioural_counter_in
ahigh high behavioural_counter_high
atoggle0 high clock null null c0 null behavioural_counter_flop
atoggle1 c0 clock null null c1 null behavioural_counter_flop
acarry2 [c0 c1] t2 behavioural_counter_and
atoggle2 t2 clock null null c2 null behavioural_counter_flop
acarry3 [c0 c1 c2] t3 behavioural_counter_and
atoggle3 t3 clock null null c3 null behavioural_counter_flop
acarry4 [c0 c1 c2 c3] t4 behavioural_counter_and
atoggle4 t4 clock null null c4 null behavioural_counter_flop
aout [c0 c1 c2 c3 c4] [q0 q1 q2 q3 q4] behavioural_counter_out
.model behavioural_counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model behavioural_counter_high d_pullup load=1f
.model behavioural_counter_flop d_tff clk_delay={delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model behavioural_counter_and d_and rise_delay=1p fall_delay=1p
.model behavioural_counter_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends

* retimer: path A on rising ckv, path B on falling ckv, each with its count sample
.subckt behavioural_retimer fref ckv q0 q1 q2 q3 q4 ckr r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd vss
ain [fref ckv q0 q1 q2 q3 q4] [reference clock c0 c1 c2 c3 c4] behavioural_retimer_in
afall clock fall behavioural_retimer_not

* path A and ckr
aa1 reference clock null null a1 null behavioural_retimer_flop
aa2 a1 clock null null a2 null behavioural_retimer_flop
aseen a1 fall null null seen_a unseen_a behavioural_retimer_flop
aloada [a1 unseen_a] load_a behavioural_retimer_and

* path B
ab1 reference fall null null b1 unseen_b behavioural_retimer_flop
aloadb [reference unseen_b] load_b behavioural_retimer_and

* count samples, both on falling ckv
akeepa load_a keep_a behavioural_retimer_not
akeepb load_b keep_b behavioural_retimer_not
anewr0 [load_a c0] newr0 behavioural_retimer_and
aoldr0 [keep_a r0d] oldr0 behavioural_retimer_and
anextr0 [newr0 oldr0] nextr0 behavioural_retimer_or
ar0 nextr0 fall null null r0d null behavioural_retimer_flop
anewf0 [load_b c0] newf0 behavioural_retimer_and
aoldf0 [keep_b f0d] oldf0 behavioural_retimer_and
anextf0 [newf0 oldf0] nextf0 behavioural_retimer_or
af0 nextf0 fall null null f0d null behavioural_retimer_flop
anewr1 [load_a c1] newr1 behavioural_retimer_and
aoldr1 [keep_a r1d] oldr1 behavioural_retimer_and
anextr1 [newr1 oldr1] nextr1 behavioural_retimer_or
ar1 nextr1 fall null null r1d null behavioural_retimer_flop
anewf1 [load_b c1] newf1 behavioural_retimer_and
aoldf1 [keep_b f1d] oldf1 behavioural_retimer_and
anextf1 [newf1 oldf1] nextf1 behavioural_retimer_or
af1 nextf1 fall null null f1d null behavioural_retimer_flop
anewr2 [load_a c2] newr2 behavioural_retimer_and
aoldr2 [keep_a r2d] oldr2 behavioural_retimer_and
anextr2 [newr2 oldr2] nextr2 behavioural_retimer_or
ar2 nextr2 fall null null r2d null behavioural_retimer_flop
anewf2 [load_b c2] newf2 behavioural_retimer_and
aoldf2 [keep_b f2d] oldf2 behavioural_retimer_and
anextf2 [newf2 oldf2] nextf2 behavioural_retimer_or
af2 nextf2 fall null null f2d null behavioural_retimer_flop
anewr3 [load_a c3] newr3 behavioural_retimer_and
aoldr3 [keep_a r3d] oldr3 behavioural_retimer_and
anextr3 [newr3 oldr3] nextr3 behavioural_retimer_or
ar3 nextr3 fall null null r3d null behavioural_retimer_flop
anewf3 [load_b c3] newf3 behavioural_retimer_and
aoldf3 [keep_b f3d] oldf3 behavioural_retimer_and
anextf3 [newf3 oldf3] nextf3 behavioural_retimer_or
af3 nextf3 fall null null f3d null behavioural_retimer_flop
anewr4 [load_a c4] newr4 behavioural_retimer_and
aoldr4 [keep_a r4d] oldr4 behavioural_retimer_and
anextr4 [newr4 oldr4] nextr4 behavioural_retimer_or
ar4 nextr4 fall null null r4d null behavioural_retimer_flop
anewf4 [load_b c4] newf4 behavioural_retimer_and
aoldf4 [keep_b f4d] oldf4 behavioural_retimer_and
anextf4 [newf4 oldf4] nextf4 behavioural_retimer_or
af4 nextf4 fall null null f4d null behavioural_retimer_flop

aout [a2 r0d r1d r2d r3d r4d f0d f1d f2d f3d f4d] [ckr r0 r1 r2 r3 r4 f0 f1 f2 f3 f4] behavioural_retimer_out
.model behavioural_retimer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model behavioural_retimer_not d_inverter rise_delay=1p fall_delay=1p
.model behavioural_retimer_and d_and rise_delay=1p fall_delay=1p
.model behavioural_retimer_or d_or rise_delay=1p fall_delay=1p
.model behavioural_retimer_flop d_dff clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model behavioural_retimer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends

* tdc: ckv sampled at fref + offset + i*step, held until the next fref
.subckt behavioural_tdc fref ckv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vdd vss offset=20p step=8p
ain [fref ckv] [start stop] behavioural_tdc_in
adelay0 start strobe0 behavioural_tdc_delay0
.model behavioural_tdc_delay0 d_buffer rise_delay={offset + 0*step} fall_delay={offset + 0*step}
asample0 stop strobe0 null null s0 null behavioural_tdc_flop
adelay1 start strobe1 behavioural_tdc_delay1
.model behavioural_tdc_delay1 d_buffer rise_delay={offset + 1*step} fall_delay={offset + 1*step}
asample1 stop strobe1 null null s1 null behavioural_tdc_flop
adelay2 start strobe2 behavioural_tdc_delay2
.model behavioural_tdc_delay2 d_buffer rise_delay={offset + 2*step} fall_delay={offset + 2*step}
asample2 stop strobe2 null null s2 null behavioural_tdc_flop
adelay3 start strobe3 behavioural_tdc_delay3
.model behavioural_tdc_delay3 d_buffer rise_delay={offset + 3*step} fall_delay={offset + 3*step}
asample3 stop strobe3 null null s3 null behavioural_tdc_flop
adelay4 start strobe4 behavioural_tdc_delay4
.model behavioural_tdc_delay4 d_buffer rise_delay={offset + 4*step} fall_delay={offset + 4*step}
asample4 stop strobe4 null null s4 null behavioural_tdc_flop
adelay5 start strobe5 behavioural_tdc_delay5
.model behavioural_tdc_delay5 d_buffer rise_delay={offset + 5*step} fall_delay={offset + 5*step}
asample5 stop strobe5 null null s5 null behavioural_tdc_flop
adelay6 start strobe6 behavioural_tdc_delay6
.model behavioural_tdc_delay6 d_buffer rise_delay={offset + 6*step} fall_delay={offset + 6*step}
asample6 stop strobe6 null null s6 null behavioural_tdc_flop
adelay7 start strobe7 behavioural_tdc_delay7
.model behavioural_tdc_delay7 d_buffer rise_delay={offset + 7*step} fall_delay={offset + 7*step}
asample7 stop strobe7 null null s7 null behavioural_tdc_flop
adelay8 start strobe8 behavioural_tdc_delay8
.model behavioural_tdc_delay8 d_buffer rise_delay={offset + 8*step} fall_delay={offset + 8*step}
asample8 stop strobe8 null null s8 null behavioural_tdc_flop
adelay9 start strobe9 behavioural_tdc_delay9
.model behavioural_tdc_delay9 d_buffer rise_delay={offset + 9*step} fall_delay={offset + 9*step}
asample9 stop strobe9 null null s9 null behavioural_tdc_flop
adelay10 start strobe10 behavioural_tdc_delay10
.model behavioural_tdc_delay10 d_buffer rise_delay={offset + 10*step} fall_delay={offset + 10*step}
asample10 stop strobe10 null null s10 null behavioural_tdc_flop
adelay11 start strobe11 behavioural_tdc_delay11
.model behavioural_tdc_delay11 d_buffer rise_delay={offset + 11*step} fall_delay={offset + 11*step}
asample11 stop strobe11 null null s11 null behavioural_tdc_flop
adelay12 start strobe12 behavioural_tdc_delay12
.model behavioural_tdc_delay12 d_buffer rise_delay={offset + 12*step} fall_delay={offset + 12*step}
asample12 stop strobe12 null null s12 null behavioural_tdc_flop
adelay13 start strobe13 behavioural_tdc_delay13
.model behavioural_tdc_delay13 d_buffer rise_delay={offset + 13*step} fall_delay={offset + 13*step}
asample13 stop strobe13 null null s13 null behavioural_tdc_flop
adelay14 start strobe14 behavioural_tdc_delay14
.model behavioural_tdc_delay14 d_buffer rise_delay={offset + 14*step} fall_delay={offset + 14*step}
asample14 stop strobe14 null null s14 null behavioural_tdc_flop
adelay15 start strobe15 behavioural_tdc_delay15
.model behavioural_tdc_delay15 d_buffer rise_delay={offset + 15*step} fall_delay={offset + 15*step}
asample15 stop strobe15 null null s15 null behavioural_tdc_flop
adelay16 start strobe16 behavioural_tdc_delay16
.model behavioural_tdc_delay16 d_buffer rise_delay={offset + 16*step} fall_delay={offset + 16*step}
asample16 stop strobe16 null null s16 null behavioural_tdc_flop
adelay17 start strobe17 behavioural_tdc_delay17
.model behavioural_tdc_delay17 d_buffer rise_delay={offset + 17*step} fall_delay={offset + 17*step}
asample17 stop strobe17 null null s17 null behavioural_tdc_flop
adelay18 start strobe18 behavioural_tdc_delay18
.model behavioural_tdc_delay18 d_buffer rise_delay={offset + 18*step} fall_delay={offset + 18*step}
asample18 stop strobe18 null null s18 null behavioural_tdc_flop
adelay19 start strobe19 behavioural_tdc_delay19
.model behavioural_tdc_delay19 d_buffer rise_delay={offset + 19*step} fall_delay={offset + 19*step}
asample19 stop strobe19 null null s19 null behavioural_tdc_flop
adelay20 start strobe20 behavioural_tdc_delay20
.model behavioural_tdc_delay20 d_buffer rise_delay={offset + 20*step} fall_delay={offset + 20*step}
asample20 stop strobe20 null null s20 null behavioural_tdc_flop
adelay21 start strobe21 behavioural_tdc_delay21
.model behavioural_tdc_delay21 d_buffer rise_delay={offset + 21*step} fall_delay={offset + 21*step}
asample21 stop strobe21 null null s21 null behavioural_tdc_flop
adelay22 start strobe22 behavioural_tdc_delay22
.model behavioural_tdc_delay22 d_buffer rise_delay={offset + 22*step} fall_delay={offset + 22*step}
asample22 stop strobe22 null null s22 null behavioural_tdc_flop
adelay23 start strobe23 behavioural_tdc_delay23
.model behavioural_tdc_delay23 d_buffer rise_delay={offset + 23*step} fall_delay={offset + 23*step}
asample23 stop strobe23 null null s23 null behavioural_tdc_flop
adelay24 start strobe24 behavioural_tdc_delay24
.model behavioural_tdc_delay24 d_buffer rise_delay={offset + 24*step} fall_delay={offset + 24*step}
asample24 stop strobe24 null null s24 null behavioural_tdc_flop
adelay25 start strobe25 behavioural_tdc_delay25
.model behavioural_tdc_delay25 d_buffer rise_delay={offset + 25*step} fall_delay={offset + 25*step}
asample25 stop strobe25 null null s25 null behavioural_tdc_flop
adelay26 start strobe26 behavioural_tdc_delay26
.model behavioural_tdc_delay26 d_buffer rise_delay={offset + 26*step} fall_delay={offset + 26*step}
asample26 stop strobe26 null null s26 null behavioural_tdc_flop
adelay27 start strobe27 behavioural_tdc_delay27
.model behavioural_tdc_delay27 d_buffer rise_delay={offset + 27*step} fall_delay={offset + 27*step}
asample27 stop strobe27 null null s27 null behavioural_tdc_flop
adelay28 start strobe28 behavioural_tdc_delay28
.model behavioural_tdc_delay28 d_buffer rise_delay={offset + 28*step} fall_delay={offset + 28*step}
asample28 stop strobe28 null null s28 null behavioural_tdc_flop
adelay29 start strobe29 behavioural_tdc_delay29
.model behavioural_tdc_delay29 d_buffer rise_delay={offset + 29*step} fall_delay={offset + 29*step}
asample29 stop strobe29 null null s29 null behavioural_tdc_flop
adelay30 start strobe30 behavioural_tdc_delay30
.model behavioural_tdc_delay30 d_buffer rise_delay={offset + 30*step} fall_delay={offset + 30*step}
asample30 stop strobe30 null null s30 null behavioural_tdc_flop
adelay31 start strobe31 behavioural_tdc_delay31
.model behavioural_tdc_delay31 d_buffer rise_delay={offset + 31*step} fall_delay={offset + 31*step}
asample31 stop strobe31 null null s31 null behavioural_tdc_flop
adelay32 start strobe32 behavioural_tdc_delay32
.model behavioural_tdc_delay32 d_buffer rise_delay={offset + 32*step} fall_delay={offset + 32*step}
asample32 stop strobe32 null null s32 null behavioural_tdc_flop
adelay33 start strobe33 behavioural_tdc_delay33
.model behavioural_tdc_delay33 d_buffer rise_delay={offset + 33*step} fall_delay={offset + 33*step}
asample33 stop strobe33 null null s33 null behavioural_tdc_flop
adelay34 start strobe34 behavioural_tdc_delay34
.model behavioural_tdc_delay34 d_buffer rise_delay={offset + 34*step} fall_delay={offset + 34*step}
asample34 stop strobe34 null null s34 null behavioural_tdc_flop
adelay35 start strobe35 behavioural_tdc_delay35
.model behavioural_tdc_delay35 d_buffer rise_delay={offset + 35*step} fall_delay={offset + 35*step}
asample35 stop strobe35 null null s35 null behavioural_tdc_flop
adelay36 start strobe36 behavioural_tdc_delay36
.model behavioural_tdc_delay36 d_buffer rise_delay={offset + 36*step} fall_delay={offset + 36*step}
asample36 stop strobe36 null null s36 null behavioural_tdc_flop
adelay37 start strobe37 behavioural_tdc_delay37
.model behavioural_tdc_delay37 d_buffer rise_delay={offset + 37*step} fall_delay={offset + 37*step}
asample37 stop strobe37 null null s37 null behavioural_tdc_flop
adelay38 start strobe38 behavioural_tdc_delay38
.model behavioural_tdc_delay38 d_buffer rise_delay={offset + 38*step} fall_delay={offset + 38*step}
asample38 stop strobe38 null null s38 null behavioural_tdc_flop
adelay39 start strobe39 behavioural_tdc_delay39
.model behavioural_tdc_delay39 d_buffer rise_delay={offset + 39*step} fall_delay={offset + 39*step}
asample39 stop strobe39 null null s39 null behavioural_tdc_flop
adelay40 start strobe40 behavioural_tdc_delay40
.model behavioural_tdc_delay40 d_buffer rise_delay={offset + 40*step} fall_delay={offset + 40*step}
asample40 stop strobe40 null null s40 null behavioural_tdc_flop
adelay41 start strobe41 behavioural_tdc_delay41
.model behavioural_tdc_delay41 d_buffer rise_delay={offset + 41*step} fall_delay={offset + 41*step}
asample41 stop strobe41 null null s41 null behavioural_tdc_flop
adelay42 start strobe42 behavioural_tdc_delay42
.model behavioural_tdc_delay42 d_buffer rise_delay={offset + 42*step} fall_delay={offset + 42*step}
asample42 stop strobe42 null null s42 null behavioural_tdc_flop
adelay43 start strobe43 behavioural_tdc_delay43
.model behavioural_tdc_delay43 d_buffer rise_delay={offset + 43*step} fall_delay={offset + 43*step}
asample43 stop strobe43 null null s43 null behavioural_tdc_flop
adelay44 start strobe44 behavioural_tdc_delay44
.model behavioural_tdc_delay44 d_buffer rise_delay={offset + 44*step} fall_delay={offset + 44*step}
asample44 stop strobe44 null null s44 null behavioural_tdc_flop
adelay45 start strobe45 behavioural_tdc_delay45
.model behavioural_tdc_delay45 d_buffer rise_delay={offset + 45*step} fall_delay={offset + 45*step}
asample45 stop strobe45 null null s45 null behavioural_tdc_flop
adelay46 start strobe46 behavioural_tdc_delay46
.model behavioural_tdc_delay46 d_buffer rise_delay={offset + 46*step} fall_delay={offset + 46*step}
asample46 stop strobe46 null null s46 null behavioural_tdc_flop
adelay47 start strobe47 behavioural_tdc_delay47
.model behavioural_tdc_delay47 d_buffer rise_delay={offset + 47*step} fall_delay={offset + 47*step}
asample47 stop strobe47 null null s47 null behavioural_tdc_flop
adelay48 start strobe48 behavioural_tdc_delay48
.model behavioural_tdc_delay48 d_buffer rise_delay={offset + 48*step} fall_delay={offset + 48*step}
asample48 stop strobe48 null null s48 null behavioural_tdc_flop
adelay49 start strobe49 behavioural_tdc_delay49
.model behavioural_tdc_delay49 d_buffer rise_delay={offset + 49*step} fall_delay={offset + 49*step}
asample49 stop strobe49 null null s49 null behavioural_tdc_flop
adelay50 start strobe50 behavioural_tdc_delay50
.model behavioural_tdc_delay50 d_buffer rise_delay={offset + 50*step} fall_delay={offset + 50*step}
asample50 stop strobe50 null null s50 null behavioural_tdc_flop
adelay51 start strobe51 behavioural_tdc_delay51
.model behavioural_tdc_delay51 d_buffer rise_delay={offset + 51*step} fall_delay={offset + 51*step}
asample51 stop strobe51 null null s51 null behavioural_tdc_flop
adelay52 start strobe52 behavioural_tdc_delay52
.model behavioural_tdc_delay52 d_buffer rise_delay={offset + 52*step} fall_delay={offset + 52*step}
asample52 stop strobe52 null null s52 null behavioural_tdc_flop
adelay53 start strobe53 behavioural_tdc_delay53
.model behavioural_tdc_delay53 d_buffer rise_delay={offset + 53*step} fall_delay={offset + 53*step}
asample53 stop strobe53 null null s53 null behavioural_tdc_flop
adelay54 start strobe54 behavioural_tdc_delay54
.model behavioural_tdc_delay54 d_buffer rise_delay={offset + 54*step} fall_delay={offset + 54*step}
asample54 stop strobe54 null null s54 null behavioural_tdc_flop
adelay55 start strobe55 behavioural_tdc_delay55
.model behavioural_tdc_delay55 d_buffer rise_delay={offset + 55*step} fall_delay={offset + 55*step}
asample55 stop strobe55 null null s55 null behavioural_tdc_flop
adelay56 start strobe56 behavioural_tdc_delay56
.model behavioural_tdc_delay56 d_buffer rise_delay={offset + 56*step} fall_delay={offset + 56*step}
asample56 stop strobe56 null null s56 null behavioural_tdc_flop
adelay57 start strobe57 behavioural_tdc_delay57
.model behavioural_tdc_delay57 d_buffer rise_delay={offset + 57*step} fall_delay={offset + 57*step}
asample57 stop strobe57 null null s57 null behavioural_tdc_flop
adelay58 start strobe58 behavioural_tdc_delay58
.model behavioural_tdc_delay58 d_buffer rise_delay={offset + 58*step} fall_delay={offset + 58*step}
asample58 stop strobe58 null null s58 null behavioural_tdc_flop
adelay59 start strobe59 behavioural_tdc_delay59
.model behavioural_tdc_delay59 d_buffer rise_delay={offset + 59*step} fall_delay={offset + 59*step}
asample59 stop strobe59 null null s59 null behavioural_tdc_flop
adelay60 start strobe60 behavioural_tdc_delay60
.model behavioural_tdc_delay60 d_buffer rise_delay={offset + 60*step} fall_delay={offset + 60*step}
asample60 stop strobe60 null null s60 null behavioural_tdc_flop
adelay61 start strobe61 behavioural_tdc_delay61
.model behavioural_tdc_delay61 d_buffer rise_delay={offset + 61*step} fall_delay={offset + 61*step}
asample61 stop strobe61 null null s61 null behavioural_tdc_flop
adelay62 start strobe62 behavioural_tdc_delay62
.model behavioural_tdc_delay62 d_buffer rise_delay={offset + 62*step} fall_delay={offset + 62*step}
asample62 stop strobe62 null null s62 null behavioural_tdc_flop
adelay63 start strobe63 behavioural_tdc_delay63
.model behavioural_tdc_delay63 d_buffer rise_delay={offset + 63*step} fall_delay={offset + 63*step}
asample63 stop strobe63 null null s63 null behavioural_tdc_flop
aout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63] behavioural_tdc_out
.model behavioural_tdc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model behavioural_tdc_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model behavioural_tdc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends
