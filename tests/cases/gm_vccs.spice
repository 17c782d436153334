gm method on a known answer: a linear transconductance of 3.33 mS behind the gm bench's stimulus
* dut: G fed from a 0.38 V line through R_G 20 kohm, source S to ground through 17.1 ohm (the secondary's R),
* drain current I = 150 uA + 3.33 mS (V(G) - V(S) - 0.38 V) from VDDC through 4.67 ohm. Known answers:
* gm_ms = 3.33, id_ua = 150 / (1 + 3.33m x 17.1) = 141.92 (V(G) = 0.38 V at rest, V(S) = 17.1 I).
* The rails, stimulus and recorded vectors are the gm bench's lines.
.subckt dutgm VDDC VDDB VSS
vvg VG VSS dc 0.38
rg VG G 20k
cg G VSS 1p
rs S VSS 17.1
rd VDDC D 4.67
bm D S i = 150u + 3.33m*(v(G,S) - 0.38)
.ends
xdut VDDC VDDB 0 dutgm
vvddb VDDB 0 pwl(0 0 1u 1.2)
vvddc VDDC 0 pwl(0 0 1u 0.3)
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
