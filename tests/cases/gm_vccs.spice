gm bench on a known answer: a stand-in thaboost whose transconductance depends on the trim code, VDDB and temperature
* tests/run.tcl appends benches/gm.spice itself (its schedule, sources and .control; its two .include lines
* left out) to these lines, so the bench's own deck runs on a known circuit. The stand-in has the top's ports,
* its net S and the chip's gate net G (xic.G, as in netlist/thaboost.spice):
*   G fed from a 0.38 V line through R_G 20 kohm, S to ground through 17.1 ohm (the secondary's R); drain
*   current I = gm (V(G) - V(S) - 0.33 V) from VDDC through 4.67 ohm (gm/Id 20 /V with S at ground), with
*   gm = (2.9 mS + 0.05 mS code) (1 + 1e-3/K (T - 27 C)) V(VDDB) / 1.2 V, the code 0..15 read on T3 T2 T1 T0;
*   at rest I = 0.05 V gm / (1 + 17.1 ohm gm), rising with the code.
* The corner here: 85 C, VDDB 1.32 V, VDDC 0.33 V (what signoff's header would set); the bench's target current
* replaced by 152 uA. Known answers:
*   search at 27 C, 1.20 V: gm 2.90 .. 3.65 mS, I(VDDC) 138.149 .. 171.778 uA; nearest 152 uA is code 6
*     (151.699 uA; code 7 153.945 uA), trim_code = 6, where a pick by gm nearest 3.33 mS would give code 9
*     (a search run at the corner's 85 C and 1.32 V would read 159.543 uA at code 0 and pick code 0)
*   the trim's reach: code 0 against code 8 -12.1212 %, code 15 +10.6061 %, steps 0.05 mS, from 1.3889 %
*     (14 -> 15, of 3.60) to 1.7241 % (0 -> 1, of 2.90)
*   corner: gm_ms = 3.20 x 1.058 x 1.1 = 3.72416, gm_untrimmed_ms = 3.30 x 1.058 x 1.1 = 3.84054,
*   id_ua = 0.05 x 3.72416 m / (1 + 3.72416 m x 17.1) = 175.060
.temp 85
.param vdd=1.32
.param vcore=0.33
.subckt thaboost RFIN OUT VDDC VDDB B2 B1 B0 T3 T2 T1 T0 EN VSS
rs S VSS 17.1
rout OUT VSS 1k
rin RFIN VSS 1k
xic VDDC VDDB T3 T2 T1 T0 S VSS ic_standin
.ends
.subckt ic_standin VDDC VDDB T3 T2 T1 T0 S VSS
vvg VG VSS dc 0.38
rg VG G 20k
cg G VSS 1p
rd VDDC D 4.67
bm D S i = (2.9m + 0.05m*((v(T3) > 0.5*v(VDDB) ? 8 : 0) + (v(T2) > 0.5*v(VDDB) ? 4 : 0) + (v(T1) > 0.5*v(VDDB) ? 2 : 0) + (v(T0) > 0.5*v(VDDB) ? 1 : 0)))
+ * (1 + 1e-3*(temper - 27)) * v(VDDB)/1.2 * (v(G,S) - 0.33)
.ends
.subckt mixer IN G0
rmix IN G0 10k
.ends
