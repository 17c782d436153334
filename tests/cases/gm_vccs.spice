gm bench on a known answer: a stand-in thaboost whose transconductance depends on the trim code, VDDB and temperature
* tests/run.tcl appends benches/gm.spice itself (its schedule, sources and .control; its two .include lines
* left out) to these lines, so the bench's own deck runs on a known circuit. The stand-in has the top's ports
* and its nets G and S:
*   G fed from a 0.38 V line through R_G 20 kohm, S to ground through 17.1 ohm (the secondary's R); drain
*   current I = 150 uA + gm (V(G) - V(S) - 0.38 V) from VDDC through 4.67 ohm, with
*   gm = (3.0 mS + 0.1 mS code) (1 + 1e-3/K (T - 27 C)) V(VDDB) / 1.2 V, the code read on T2 T1 T0.
* The corner here: 85 C, VDDB 1.32 V, VDDC 0.33 V (what signoff's header would set). Known answers:
*   search at 27 C, 1.20 V: gm 3.0 .. 3.7 mS, nearest 3.33 mS is code 3 (3.3 mS); trim_code = 3
*     (a search run at the corner's 85 C and 1.32 V would read 3.49 mS at code 0 and pick code 0)
*   corner: gm_ms = 3.3 x 1.058 x 1.1 = 3.84054, gm_untrimmed_ms = 3.4 x 1.058 x 1.1 = 3.95692,
*   id_ua = 150 / (1 + 3.84054 m x 17.1) = 140.76
.temp 85
.param vdd=1.32
.param vcore=0.33
.subckt thaboost RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
vvg VG VSS dc 0.38
rg VG G 20k
cg G VSS 1p
rs S VSS 17.1
rd VDDC D 4.67
bm D S i = 150u + (3.0m + 0.1m*((v(T3) > 0.5*v(VDDB) ? 8 : 0) + (v(T2) > 0.5*v(VDDB) ? 4 : 0) + (v(T1) > 0.5*v(VDDB) ? 2 : 0) + (v(T0) > 0.5*v(VDDB) ? 1 : 0)))
+ * (1 + 1e-3*(temper - 27)) * v(VDDB)/1.2 * (v(G,S) - 0.38)
rout OUT VSS 1k
rin RFIN VSS 1k
.ends
.subckt mixer IN G0
rmix IN G0 10k
.ends
