thaboost core_f0: the load tank's resonance on lna_core alone, tuning code 3 (param code)
* Figure (printed by benches/lib/core_f0.tcl from the files written here): f0_ghz, the frequency of the peak
* of |v(OUT)| for a 1 A AC current into OUT, i.e. of the impedance that the drain node presents. The tank:
* C_LF, the four load banks at code 3, M1's drain, and (extracted) the wiring, with the bench load coil
* (lcoil, VDDC to OUT) and the mixer input (mixer) on OUT, as in the rf bench. No figure unless M1 carries
* I(VDDC) >= 70 uA (the LNA's own floor, design review DR-2): a dead M1 would show another drain capacitance.
* Bias: this deck holds the core alone. cgm_bias (R_B and start-up) is not here, so the constant-gm loop is
* held off (PB at VDDB, NN and NR at 0 V; the replica's devices carry no current that reaches OUT) and M1's
* gate gets its level from a bench servo instead (below): VG such that I(VDDC) = 168 uA, M1's current at tt,
* at every corner, with G fed from VG through 37.6 kohm (gate_feed's R_G). It is the tank that is judged:
* M1 only has to sit at an LNA-like operating point, so that its drain capacitance is the LNA's. The input
* side that M1 sees in the LNA is lumped ideally, from the values of gate_feed.sch and the top: C_C 1 pF from
* RFIN to G, C_M 0.5 pF at RFIN, the 50 ohm source at RFIN, and the bench transformer (xfmr, Lp 2.5 nH)
* from RFIN to S.
.include passives.spice

xcore OUT G S VG VDDC VDDB NR PB NN B2 B1 B0 0 lna_core
xll VDDC OUT lcoil
xmix OUT 0 mixer

* rails: bias rail VDDB, core rail VDDC
vvddb VDDB 0 dc {vdd}
vvddc VDDC 0 dc {vcore}
* the loop held off (no cgm_bias in this deck)
vpb PB VDDB dc 0
vnn NN 0 dc 0
vnr NR 0 dc 0
* M1's gate bias from a bench servo in place of the loop: VG is set, at DC only, so that M1 carries its
* tt current 168 uA (gm_mirror.sch) at every corner; the servo's output reaches VG through 1 kohm / 1 uF
* (a 160 Hz pole), so VG is an AC ground at the tank's frequency and the servo does not act on the sweep
bsv SV 0 V = 0.38 + 1e5*(168e-6 + i(vvddc))
rsv SV VG 1k
csv VG 0 1u
rg VG G 37.6k
* input side as in the LNA (ideal stand-ins for gate_feed's C_C and C_M; the bench transformer)
cc G RFIN 1p
cm RFIN 0 0.5p
rs RFIN 0 50
xtr RFIN S 0 xfmr lp=2.5n
* tuning code (design code 3: B2 B1 B0 = 0 1 1) at VDDB level, through a logic driver's ~1 kohm;
* `signoff sim ... --at code=N` runs another code while designing (the row runs code 3)
.param code=3
.param b2={floor(code/4)} b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}
vb2 DB2 0 dc {b2*vdd}
vb1 DB1 0 dc {b1*vdd}
vb0 DB0 0 dc {b0*vdd}
rb2 DB2 B2 1k
rb1 DB1 B1 1k
rb0 DB0 B0 1k

* the probe: 1 A AC into OUT (no DC)
iprobe 0 OUT dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
echo "icore $&icore" > core_f0_op.txt
* 1 MHz steps over 1.8-3.2 GHz (every code at both MIM extremes lies inside)
ac lin 1401 1.8e9 3.2e9
wrdata core_f0_ac.txt v(out)
.endc
.end
