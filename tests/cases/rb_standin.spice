rb_codes bench on a known answer: a stand-in cgm_bias whose R_B falls 200 ohm a code
* tests/rb_codes.tcl appends benches/rb_codes.spice itself (its sources and .control) to these lines, so the
* bench's own deck runs on a known circuit. The stand-in has cgm_bias's ports; each code pin counts as 1 above
* half of VDDB, and R_B from NR to VSS is 10 kohm less 1600, 800, 400, 200 ohm for T3, T2, T1, T0: 10000 - 200 K
* ohm at code K. Known answers: rb8_kohm 8.4; steps 200/(9800 - 200 K) %, the largest 2.8571 (14 to 15), the
* smallest 2.0408 (0 to 1); lo_pct 100 (8400/10000 - 1) = -16; hi_pct 100 (8400/7000 - 1) = 20. A bit decoded
* in the wrong place makes some step negative.
.temp 27
.param vdd=1.2
.subckt cgm_bias VDDB VSS NR PB NN VG EN T3 T2 T1 T0
bt3 b3 VSS v = v(T3) > 0.5*v(VDDB) ? 1 : 0
bt2 b2 VSS v = v(T2) > 0.5*v(VDDB) ? 1 : 0
bt1 b1 VSS v = v(T1) > 0.5*v(VDDB) ? 1 : 0
bt0 b0 VSS v = v(T0) > 0.5*v(VDDB) ? 1 : 0
brb NR VSS i = v(NR)/(10k - 1600*v(b3) - 800*v(b2) - 400*v(b1) - 200*v(b0))
rpb PB VSS 1meg
rnn NN VSS 1meg
rvg VG VSS 1meg
ren EN VSS 1meg
rdd VDDB VSS 1meg
.ends
