thaboost gm: M1's transconductance by a central difference on the gate line, tuning code 3
* Figures (benches/lib/post.tcl gm): gm_ms = dI(VDDC) / d(V(G) - V(S)), id_ua = I(VDDC) at rest.
* Electrical, with no device name, so it runs on the extracted core too (design review DR-4): the rails ramp
* in 1 us and the bias settles until 11 us (the start-up row's 10 us); then a +-0.15 uA current step is
* injected into the gate net G of the top (through R_G ~20 kohm and VG's own impedance it moves G by about
* +-3 to +-7 mV; the post script refuses a step outside +-1 to +-10 mV), 2 us a level:
* +step 11-13 us, -step 13-15 us, 0 from 15 us. V(G) and V(S) are read on the top's nets xdut.G and xdut.S,
* the current at the VDDC source (the mixer is DC-blocked, so I(VDDC) is M1's, DR-6). The post script
* averages the last quarter of each level, removes a linear drift seen between the rest levels before and
* after, and refuses a bias that drifts by more than 2 %. tests/cases/gm_vccs.spice reads a known VCCS.
.include ../netlist/thaboost.spice
.include passives.spice

xdut RFIN OUT VDDC VDDB B2 B1 B0 0 thaboost
xmix OUT 0 mixer

* rails ramp from 0 in 1 us
vvddb VDDB 0 pwl(0 0 1u {vdd})
vvddc VDDC 0 pwl(0 0 1u {vcore})
* tuning code 3 (B2 B1 B0 = 0 1 1) at VDDB level, through a logic driver's ~1 kohm
rb2 B2 0 1k
rb1 VDDB B1 1k
rb0 VDDB B0 1k
* the input at rest: 50 ohm source, no signal
rs RFIN 0 50

* gate-line stimulus: an ideal current source (no load on G at rest) and an ammeter that records it
iinj 0 inj pwl(0 0 11u 0 11.02u 0.15u 13u 0.15u 13.02u -0.15u 15u -0.15u 15.02u 0)
vam inj xdut.G dc 0

.control
set wr_singlescale
set wr_vecnames
save i(vvddc) i(vam) xdut.G xdut.S
tran 2n 17u 0 10n
let istim = i(vam)
let icore = -i(vvddc)
let vgs = v(xdut.G) - v(xdut.S)
wrdata gm_tran.txt istim icore vgs
.endc
.end
